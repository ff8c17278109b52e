* schmitt design deck: the Schmitt restorer on the real ring (not a signoff bench).
* The ring (ip/ring.spice) takes IRING from a current source into VBN, as in ring_alone.sp; EN rises
* at 1 us through 1 kOhm with a 2 ns edge. The Schmitt sits on RING/VBP/VBN with its own VDD source
* (through 1 Ohm), so its supply current is read apart from the ring's. CK drives a stand-in for the
* divider's CK input: the gates of 4 inverters (W=0.42/0.84 L=0.15, about 10 fF), powered apart.
* For IRING 40 nA and 180 nA at the corner's VDD it prints the ring and CK frequencies, CK's 10-90%
* edges, CK rises and falls per ring period (1 and 1: no double edge), the delay from RING's
* mid-swing crossing to CK's 50% crossing for both edges, CK's duty, and the Schmitt's average
* current; then, with EN held low (ring parked), CK's level and the Schmitt's current.
* Run: bash benches/blocks/run.sh benches/blocks/schmitt_ring.sp CORNER
.include corner.spice
.include @ROOT@/ip/ring.spice
.include @ROOT@/ip/schmitt.spice
.param iring=40n vsup=vdd enhi=vdd
VDDR vddr 0 {vsup}
VDDS vdds_s 0 {vsup}
RDDS vdds_s vdds 1
VDDL vddl_s 0 {vsup}
RDDL vddl_s vddl 1
VEN en_s 0 pwl(0 0 1u 0 1.002u {enhi})
REN en_s en 1k
IR vddr vbn {iring}
XR vbn en ring vbp su vddr 0 ring
XS ring vbp vbn ck vdds 0 schmitt
* CK load: the gates of 4 inverters of W=0.42/0.84 L=0.15 (the divider's CK input, about 10 fF)
XL1N q1 ck 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL1P q1 ck vddl vddl sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XL2N q2 ck 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL2P q2 ck vddl vddl sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XL3N q3 ck 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL3P q3 ck vddl vddl sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XL4N q4 ck 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL4P q4 ck vddl vddl sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
CQ1 q1 0 2f
CQ2 q2 0 2f
CQ3 q3 0 2f
CQ4 q4 0 2f
CCK ck 0 2f
.option method=gear
.control
set num_threads=1
save v(ring) v(ck) v(vdds) i(vdds)
foreach ir 40n 180n
  alterparam iring = $ir
  reset
  * 40 nA: ring near 2 MHz at tt, under 1 MHz at the cold crossings (tt_cold, ss_cold_rclow): 30 us
  * gives 9 rises after 6 us down to a ring of 0.38 MHz (16 us held too few there)
  let tstop = 30e-6
  let tmax = 0.5e-9
  tran $&tmax $&tstop 0 $&tmax
  meas tran vds avg v(vdds) from=6u to=$&tstop
  let vh = vds/2
  meas tran vmx max v(ring) from=6u to=16u
  meas tran vmn min v(ring) from=6u to=16u
  let vmid = (vmx + vmn)/2
  * ring and CK periods from rising crossings (counted after 6 us)
  let t1 = -1
  let t2 = -1
  meas tran t1 when v(ring)=vmid rise=1 td=6u
  meas tran t2 when v(ring)=vmid rise=9 td=6u
  if t2 le t1
    echo "ring_period_failed_$ir = 1"
    continue
  end
  let tring = (t2 - t1)/8
  let fring = 1/tring/1e6
  let c1 = -1
  let c2 = -1
  meas tran c1 when v(ck)=vh rise=1 td=6u
  meas tran c2 when v(ck)=vh rise=9 td=6u
  if c2 le c1
    echo "ck_period_failed_$ir = 1"
    continue
  end
  let fck = 8/(c2 - c1)/1e6
  * edges per ring period: CK crossings of VDD/2 sample by sample over the 8 ring periods t1..t2
  let x = v(ck) gt vh
  let n = length(x)
  let n1 = n - 1
  let n2 = n - 2
  let d = x[1,$&n1] - x[0,$&n2]
  let ta = time[1,$&n1]
  let win = (ta gt t1) and (ta le t2)
  let ups = (d gt 0.5) and win
  let dns = (d lt -0.5) and win
  let nup = mean(ups)*length(ups)/8
  let ndn = mean(dns)*length(dns)/8
  * CK 10-90% edges: the first CK rise and fall after t1, each searched from 20 ns before its 50% point
  let v10 = 0.1*vds
  let v90 = 0.9*vds
  let r1 = -1
  let r2 = -1
  let f1 = -1
  let f2 = -1
  let c3 = -1
  let c4 = -1
  meas tran c3 when v(ck)=vh rise=1 td=$&t1
  meas tran c4 when v(ck)=vh fall=1 td=$&t1
  let tb1 = c3 - 20e-9
  let tb2 = c4 - 20e-9
  meas tran r1 when v(ck)=v10 rise=1 td=$&tb1
  meas tran r2 when v(ck)=v90 rise=1 td=$&tb1
  meas tran f1 when v(ck)=v90 fall=1 td=$&tb2
  meas tran f2 when v(ck)=v10 fall=1 td=$&tb2
  if r1 lt 0 or r2 lt 0 or f1 lt 0 or f2 lt 0 or r2 le r1 or f2 le f1
    echo "ck_edge_failed_$ir = 1"
    continue
  end
  let trise = (r2 - r1)*1e9
  let tfall = (f2 - f1)*1e9
  * delays from RING's mid-swing crossing to CK's 50% crossing: the CK edge nearest the RING edge
  let tlo = t1 + tring/2
  let rf = -1
  let cr = -1
  let cf = -1
  meas tran rf when v(ring)=vmid fall=1 td=$&t1
  let tq1 = t2 - tring/2
  let tq2 = rf - tring/2
  meas tran cr when v(ck)=vh rise=1 td=$&tq1
  meas tran cf when v(ck)=vh fall=1 td=$&tq2
  if rf lt 0 or cr lt 0 or cf lt 0
    echo "delay_failed_$ir = 1"
    continue
  end
  let dr = (cr - t2)*1e9
  let df = (cf - rf)*1e9
  * CK duty: high time over the period, at VDD/2
  let cf2 = -1
  meas tran cf2 when v(ck)=vh fall=1 td=$&c1
  let duty = 100*(cf2 - c1)*fck*1e6
  let iavg = 0
  meas tran iavg avg i(vdds) from=$&t1 to=$&t2
  let ids = -iavg*1e6
  echo "fring_mhz_$ir = $&fring"
  echo "fck_mhz_$ir = $&fck"
  echo "ck_rise_per_period_$ir = $&nup"
  echo "ck_fall_per_period_$ir = $&ndn"
  echo "ck_rise_ns_$ir = $&trise"
  echo "ck_fall_ns_$ir = $&tfall"
  echo "delay_rise_ns_$ir = $&dr"
  echo "delay_fall_ns_$ir = $&df"
  echo "ck_duty_pct_$ir = $&duty"
  echo "ring_min_$ir = $&vmn"
  echo "ring_max_$ir = $&vmx"
  echo "idd_schmitt_ua_$ir = $&ids"
end
* EN held low: ring parked (RING high), CK must sit high
alterparam enhi = 0
alterparam iring = 40n
reset
tran 2n 6u 0 2n
meas tran ckmin min v(ck) from=3u to=6u
meas tran ringmin min v(ring) from=3u to=6u
meas tran ipk avg i(vdds) from=3u to=6u
let ip = -ipk*1e6
echo "parked_ck_min_40n = $&ckmin"
echo "parked_ring_min_40n = $&ringmin"
echo "parked_idd_schmitt_ua_40n = $&ip"
alterparam iring = 180n
reset
tran 2n 6u 0 2n
meas tran ckmin min v(ck) from=3u to=6u
meas tran ipk avg i(vdds) from=3u to=6u
let ip = -ipk*1e6
echo "parked_ck_min_180n = $&ckmin"
echo "parked_idd_schmitt_ua_180n = $&ip"
.endc
.end
