* ring alone: frequency, swing and supply current against IRING and VDD (design deck, not a signoff bench)
* IRING from a current source (the bench's stand-in for vtoi's output); the gates of a minimum inverter on RING stand in
* for the Schmitt's input load.
.include corner.spice
.include @ROOT@/ip/ring.spice
.param iring=60n vsup=vdd
VDD vdd 0 {vsup}
VEN en_s 0 pwl(0 0 1u 0 1.002u {vsup})
REN en_s en 1k
IR vdd vbn {iring}
X1 vbn en ring vbp su vdd 0 ring
XLN 0 ring 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLP vdd ring vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.control
set num_threads=1
foreach ir 60e-9 120e-9 300e-9
  foreach vs 1.71 1.80 1.89
    alterparam vsup = $vs
    alterparam iring = $ir
    reset
    * 30 us: 10 periods from the third rise after 5 us need a ring of 0.52 MHz or more (60 nA at the
    * cold crossings runs the ring near 1 MHz; a 12 us run held too few periods there)
    tran 2n 30u 0 2n
    meas tran vmx max v(ring) from=5u to=30u
    meas tran vmn min v(ring) from=5u to=30u
    let vmid = (vmx + vmn)/2
    meas tran t1 when v(ring)=vmid rise=3 td=5u
    meas tran t2 when v(ring)=vmid rise=13 td=5u
    meas tran iavg avg i(vdd) from=t1 to=t2
    let fring = 10/(t2 - t1)/1e6
    let idd = -iavg*1e6
    echo "ring iring=$ir vdd=$vs fring_mhz = $&fring idd_ua = $&idd vmin = $&vmn vmax = $&vmx"
  end
end
.endc
.end
