* ring alone: supply pushing, frequency, swing and supply current at IRING 120 and 300 nA over VDD 1.71,
* 1.80 and 1.89 V (design deck, not a signoff bench; `bash benches/blocks/run.sh benches/blocks/ring_alone.sp C`)
* IRING from a current source into VBN (the bench's stand-in for vtoi's output); VDD through 1 Ohm; EN
* (ENQ) from a 2 ns edge through 1 kOhm at 0.5 us; RING loaded by the gate of one ring-stage PMOS switch
* (W=1 L=0.5, source and drain at VDD), the stand-in for the Schmitt's replica input. f is the ring's
* frequency, read on RING at the middle of its swing over 8 periods from the first rise after 5 us;
* idd the VDD source's mean current over those periods (IRING included); vcl = VDD - RING's low level,
* vtop = VDD - RING's high level. pushing = 100 (fmax - fmin) / f(1.80 V) for each IRING.
.include corner.spice
.include @ROOT@/ip/ring.spice
.param iring=120n vsup=1.8
VDDS vdds 0 {vsup}
RVDD vdds vdd 1
VEN en_s 0 pwl(0 0 0.5u 0 0.502u {vsup})
REN en_s en 1k
IR vdd vbn {iring}
X1 vbn en ring vbp su vdd 0 ring
XLD vdd ring vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.option reltol=1e-4
.control
set num_threads=1
save v(ring) v(vdd) i(vdds)
let fv = vector(3)
foreach ir 120e-9 300e-9
  let k = 0
  foreach vs 1.71 1.80 1.89
    alterparam vsup = $vs
    alterparam iring = $ir
    reset
    tran 2n 16u 0 2n
    meas tran vmx max v(ring) from=5u to=16u
    meas tran vmn min v(ring) from=5u to=16u
    let vmid = (vmx + vmn)/2
    meas tran t1 when v(ring)=vmid rise=1 td=5u
    meas tran t2 when v(ring)=vmid rise=9 td=5u
    meas tran iavg avg i(vdds) from=t1 to=t2
    let fring = 8/(t2 - t1)/1e6
    let fv[k] = fring
    let k = k + 1
    let idd = -iavg*1e6
    let vcl = $vs - vmn
    let vtop = $vs - vmx
    echo "ring iring=$ir vdd=$vs fring_mhz = $&fring idd_ua = $&idd vcl = $&vcl vtop = $&vtop"
  end
  let push = 100*(vecmax(fv) - vecmin(fv))/fv[1]
  echo "pushing iring=$ir pushing_pct = $&push"
end
.endc
.end
