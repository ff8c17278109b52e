* ring_park: the parked ring's levels and its first periods after EN (design review R15; design deck,
* `bash benches/blocks/run.sh benches/blocks/ring_park.sp C`). As ring_alone.sp at the corner's VDD and
* IRING 120 nA (about the 1 MHz point): the operating point with ENQ = 0 gives the parked levels; then ENQ
* rises at 2 us and RING's periods (falling crossings at the middle of the running swing) are read: the
* first whole period after EN against the 10th. Prints park_n1, park_n2, park_ring (V below VDD),
* per1_ns, per10_ns and first_err_pct = 100 (per1 - per10) / per10.
.include corner.spice
.include @ROOT@/ip/ring.spice
.param iring=120n
VDDS vdds 0 {vdd}
RVDD vdds vdd 1
VEN en_s 0 pwl(0 0 2u 0 2.002u {vdd})
REN en_s en 1k
IR vdd vbn {iring}
X1 vbn en ring vbp su vdd 0 ring
XLD vdd ring vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.option reltol=1e-4
.control
set num_threads=1
op
let park_n1 = v(vdd) - v(x1.n1)
let park_n2 = v(vdd) - v(x1.n2)
let park_ring = v(vdd) - v(ring)
print park_n1 park_n2 park_ring
save v(ring) v(vdd)
tran 1n 16u 0 1n
meas tran vmx max v(ring) from=10u to=16u
meas tran vmn min v(ring) from=10u to=16u
let vmid = (vmx + vmn)/2
meas tran f1 when v(ring)=vmid fall=1 td=2u
meas tran f2 when v(ring)=vmid fall=2 td=2u
meas tran f10 when v(ring)=vmid fall=10 td=2u
meas tran f11 when v(ring)=vmid fall=11 td=2u
let per1_ns = (f2 - f1)*1e9
let per10_ns = (f11 - f10)*1e9
let first_err_pct = 100*(per1_ns - per10_ns)/per10_ns
print per1_ns per10_ns first_err_pct
.endc
.end
