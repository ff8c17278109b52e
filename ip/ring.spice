* ring: three-stage current-starved ring at twice the output frequency (2 to 8 MHz), every node's
* swing referred to VDD at both ends (third circuit; design review R23). Hand-written.
*
* Ports: VBN   the NMOS diode: IRING (from vtoi) and IFLOOR (from bias) are summed here; the Schmitt's
*              NMOS copies take their gate from it
*        ENQ   enable as the divider's latch passes it; 0 parks the ring (n1 high, n2 low, RING high)
*        RING  the third stage's output, to the Schmitt only
*        VBP   the PMOS diode's gate, for the heads and the Schmitt's replica heads
*        SU    the start-up pull's gate (shared with vtoi's pull on its diode gate)
*
* Stage (n_in -> n_out): a head (PMOS units on VBP, 3x the tail's current) feeds a PMOS switch (gate
* n_in) into the node; the tail (NMOS units on VBN, IRING/2) pulls the node down all the time; a PMOS
* diode clamp from VDD holds the node's low level at VDD - Vcl; a MIM holds the node's charge against
* VDD. Switch on: the node rises at 2 x (tail current) to within vtop of VDD (17 to 75 mV from 4 nA to
* 1.4 uA, tt, ring_range.sp; the head in triode). Switch off: it falls at the tail's current until the clamp takes it. The next switch trips at
* a fixed VSG below the head's source, which sits at VDD. Both levels and the trip are set against VDD,
* and no device switches against VSS, so VDD enters the period only through the tails' output
* conductance (their drains ride with VDD): the review's stage with its tails replaced by ideal current
* sources pushed 0.000% (tt, 300 nA, VBN and VBP held; doc/design-notes.md, third circuit, ring).
* A ring node's period is C [a / It + (Vcl - a) / (2 It)], a the trip's distance below VDD.
*
* Ring alone (benches/blocks/ring_alone.sp, schematic with the wire estimates below, IRING 120 / 300 nA,
* VDD 1.71 to 1.89 V): pushing 0.33 to 0.61% at all ten conditions of loutick/corners.py
* (benches/blocks/ring_table.py; the table is in doc/design-notes.md). f(RING) at 300 nA: tt 3.05,
* ss_cold 2.42, ff_hot 3.99 MHz, x1.65 from ss_cold to ff_hot (x2.49 for the second circuit's stage).
* Mismatch (benches/blocks/sensitivity.py --ring-alone, tt, 283.5 nA): 1.13% by the sum in quadrature.
*
* Units: NMOS W=0.5 L=20, PMOS W=2 L=8. Equal units in parallel (all four terminals shared) are one
* instance with mult=N m=N: m=N makes N copies of the kit's device, and mult=N scales its mismatch draw by
* 1/sqrt(N) (models_fet.spice: the delvto term is over sqrt(l*w*mult)), the spread of N independent
* units' sum; groups are matched to each other by their own draws (as ip/schmitt.spice).
* Current per IRING: diode IRING, copy IRING/4, each tail IRING/2, each head up to 1.5 IRING while its
* switch is on (the MIMs return the charging current to VDD, so the VDD pin sees the tails' current):
* the ring's VDD current is 1.75 IRING (ring_range.sp, tt: 0.615 uA at 350 nA, 1.227 uA at 700 nA).
* Junctions: ad = as = W*0.29, pd = ps = 2*(W + 0.29), single finger, um.
*
.subckt ring VBN ENQ RING VBP SU VDD VSS
* --- bias. NMOS unit W=0.5 L=20, not the second circuit's W=1 L=8:
*  - output conductance: a tail's drain is a ring node, which rides with VDD; W=1 L=8 follows its drain
*    by 4.3 to 6.8% per V, W=0.5 L=20 by 1.0 to 1.8% per V (benches/blocks/tail_rout.sp, tt, 150 / 35 nA
*    a unit): the review's stage with W=1 L=8 units pushed 1.13 / 1.39% (tt, 300 / 120 nA), these 0.41 /
*    0.46%. W=0.42 L=20 failed the kit's parameter check at ss (Eta0 negative).
*  - mismatch: at 70 nA a unit (IRING 283.5 nA) the unit sits in moderate inversion (gm/ID about 11 /V,
*    against about 18 for W=1 L=8; scratch .op at tt), so L sets a group's sigma(I)/I more than its unit
*    count does: the diode's
*    share 0.78%, each tail's 0.38 to 0.41% (sensitivity.py --ring-alone, tt)
*  - gate area on VBN 11 units x 10 um2, about the second circuit's 13 x 8 um2 (VBN's settling); two
*    units in series (L = 40) cut the ring's sum to 0.71% and pushing to 0.28 to 0.41%, with twice the
*    gate area on VBN (design notes, third circuit, ring)
* NMOS diode: 4 units take IRING + IFLOOR (70 nA a unit at the mismatch row's point)
XMND VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=4 m=4
* NMOS copy: 1 unit, IRING/4 into the PMOS diode (its share of mismatch 0.09%: it sets only the heads)
XMNC VBP VBN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
* PMOS diode: 1 unit W=2 L=8 (the heads' unit), IRING/4 (share 0.11%)
XMPD VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
*
* --- stage 1: NAND(ENQ, RING) -> n1, the same head, switch, tail, clamp and MIM as stages 2 and 3
* head: 6 PMOS units = 1.5 IRING, 3x the tail, so the rise (at 2 It) is short against the fall (at It)
* and the heads' mismatch moves f by 0.015% a stage
XMH0 sp0 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=6 m=6
* switch: W=1 L=0.5, the review's size; its threshold sets the trip, 0.22 to 0.27% a switch (one sigma,
* 8.3 mV; a minimum 0.42/0.15 switch was 1.0 to 1.1% a stage in the second circuit)
XMS0 n1 RING sp0 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ENQ's PMOS: parked (ENQ = 0) it holds n1 at VDD through the head. The switch's size: an L=0.5 device
* leaks little with ENQ high, and the ring still turns at 4 nA at ff_hot (ring_range.sp)
XMEP n1 ENQ sp0 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* tail: 2 NMOS units = IRING/2; its source on ENQ's NMOS
XMT0 n1 VBN t0 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=2 m=2
* ENQ's NMOS: opens the tail path when parked; static while running, in deep triode under the tail
* (its share of mismatch 0.001%, sensitivity.py --ring-alone)
XMEN t0 ENQ VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* clamp: PMOS diode W=0.42 L=4 from VDD, the review's size: low level VDD - Vcl with Vcl 0.79 to 1.19 V
* at tt (4 nA to 700 nA), 0.90 to 1.24 V at ff_cold (ring_range.sp), always past the switch's trip;
* its threshold moves f by 0.03 to 0.04% (one sigma)
XMCL0 n1 n1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* timing MIM 1.8 x 1.8 um to VDD: about 8 fF of the node's 20 fF (switch, clamp and wire make the rest;
* a scratch sweep of the MIM at tt, design notes),
* so f per IRING stays near the second circuit's (ring_range.sp at 350 nA: tt 3.51 MHz against 3.65)
XC0 n1 VDD sky130_fd_pr__cap_mim_m3_1 W=1.8 L=1.8
*
* --- stage 2: n1 -> n2 (sizes as stage 1)
XMH1 sp1 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=6 m=6
XMS1 n2 n1 sp1 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT1 n2 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=2 m=2
XMCL1 n2 n2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC1 n2 VDD sky130_fd_pr__cap_mim_m3_1 W=1.8 L=1.8
*
* --- stage 3: n2 -> RING (sizes as stage 1)
XMH2 sp2 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=6 m=6
XMS2 RING n2 sp2 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT2 RING VBN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=2 m=2
XMCL2 RING RING VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC2 RING VDD sky130_fd_pr__cap_mim_m3_1 W=1.8 L=1.8
*
* --- start-up pull (design review R13), as the second circuit's: XCSU couples the supply's ramp onto SU;
* while SU is high, XMKN (a follower from VDD) lifts VBN, XMKP pulls VBP down (heads on) and vtoi pulls
* its PMOS diode's gate down. XMSD (2 units W=1 L=8 on VBN) discharges SU once VBN nears its working
* level; SU then rests at VSS with no DC path, so the pull adds no current in operation. Its redesign for
* fast ramps (R24, R30) is a later step.
XCSU SU VDD sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XMSD SU VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=2 m=2
XMKN VDD SU VBN VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKP VBP SU VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
*
* --- wire estimates (the schematic is not drawn yet): 2 fF on signal nets, 5 fF on bias nets
CWN1 n1 VSS 2f ; wire estimate
CWN2 n2 VSS 2f ; wire estimate
CWRG RING VSS 2f ; wire estimate
CWS0 sp0 VSS 2f ; wire estimate
CWS1 sp1 VSS 2f ; wire estimate
CWS2 sp2 VSS 2f ; wire estimate
CWT0 t0 VSS 2f ; wire estimate
CWBN VBN VSS 5f ; wire estimate
CWBP VBP VSS 5f ; wire estimate
CWSU SU VSS 5f ; wire estimate
.ends ring
