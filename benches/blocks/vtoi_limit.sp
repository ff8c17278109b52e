* vtoi's limit (design review R14, R26): code 11, IRING against VCTRL with the limit working (X1) and with
* it held off (X2: its injection gate lx tied to VDD, so the replica branch injects nothing), each into a
* replica of the ring's NMOS diode. Design deck: bash benches/blocks/run.sh benches/blocks/vtoi_limit.sp CORNER
* It prints
*   iring_lim_na, iring_open_na  IRING at VCTRL 1.1 V, limit working and held off (nA)
*   limit_loss_pct               100 (open - lim)/open at 1.1 V: what the limit costs inside the tuning range
*   iring_vdd_na                 IRING at VCTRL = VDD, limit working (nA)
*   iring_max_na                 the largest IRING from 1.1 V to VDD, limit working (nA)
*   ratio_vdd, ratio_max         those over IRING at 1.1 V (the rails row holds f(VDD)/f(1.1 V) <= 2)
*   open_ratio_vdd               IRING at VDD over IRING at 1.1 V with the limit held off
* VCASP comes from the bias block itself, fed 1 uA; its IFLOOR goes to VSS.
.include corner.spice
.include @ROOT@/ip/vtoi.spice
.include @ROOT@/ip/bias.spice
VDD vdd 0 {vdd}
VC vctrl 0 1.1
IREF vdd iref 1u
XB iref vcasp 0 vdd 0 bias
X1 vctrl vdd vdd vcasp iring1 0 vdd 0 vtoi
X2 vctrl vdd vdd vcasp iring2 0 vdd 0 vtoi
VOFF x2.lx vdd 0
VM1 iring1 ird1 0
VM2 iring2 ird2 0
* the ring's NMOS diode: 4 units of W=1 L=8, one per instance
XD1 ird1 ird1 0 0 sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=4 m=4
XD2 ird2 ird2 0 0 sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=4 m=4
.control
set num_threads=1
op
let vt = v(vdd)
set vtop = $&vt
let vt2 = vt + 0.005
set vtop2 = $&vt2
* from 0.5 V up to VDD in 10 mV steps: each point starts from its neighbour's solution
dc VC 0.5 $vtop 0.01
let i1 = i(vm1)*1e9
let i2 = i(vm2)*1e9
meas dc iring_lim_na find i1 at=1.1
meas dc iring_open_na find i2 at=1.1
let n = length(i1) - 1
let last1 = i1[n]
let last2 = i2[n]
let loss = 100*(iring_open_na - iring_lim_na)/iring_open_na
meas dc iring_max_na max i1 from=1.1 to=$vtop2
let rv = last1/iring_lim_na
let rm = iring_max_na/iring_lim_na
let ro = last2/iring_open_na
echo "limit_loss_pct = $&loss"
echo "iring_vdd_na = $&last1"
echo "ratio_vdd = $&rv"
echo "ratio_max = $&rm"
echo "open_ratio_vdd = $&ro"
.endc
.end
