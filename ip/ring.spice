* ring: three-stage current-starved ring at twice the output frequency (2 to 8 MHz).
*
* Ports: VBN   the NMOS diode: IRING (from vtoi) and IFLOOR (from bias) are summed here, and the
*              Schmitt's starved branch is biased from it; one net, so one port
*        ENQ   enable as the divider's latch passes it; 0 parks the ring (n1 high, n2 low, RING high)
*        RING  the third stage's output, to the Schmitt only
*        VBP   the PMOS diode's gate, for the Schmitt's starved branch
*
* Supply rejection (the ring's technique, design review R2): every stage's head can carry three
* times its tail's current (6 PMOS units against the PMOS diode's 1; 2 NMOS tail units against the
* NMOS diode's 4, so a tail carries IRING/2 and a head up to 1.5 IRING). A rising input then turns a
* stage over only once its switch PMOS carries less than the tail, and a falling input as soon as it
* can carry more: both trips sit near VDD - |Vtp|, so the slow, tail-limited falling edge travels about
* |Vtp| plus a few hundred mV whatever VDD is, and only the fast (3x) rising edge sees VDD. Ring alone
* (benches/blocks/ring_alone.sp, IRING 120 / 300 nA, VDD 1.71 to 1.89 V): tt 0.6 / 1.6%, ff_hot about
* 1%, ss_cold 9.8% at 300 nA (doc/design-notes.md, ring). The price is a partial swing on the ring
* nodes: the Schmitt's input stage is a replica of a ring stage, so it trips where the ring does.
*
* Mismatch (design review R10; doc/mismatch.md, benches/blocks/sensitivity.py): the shared NMOS diode
* moves every tail at once, so it has 4 units at the tails' current per unit, four times the first
* circuit's diode area against a tail (one sigma of f: 1.26% against 2.0%). The switches stay at the minimum: larger ones (W=1 L=0.5 to
* W=1 L=1, W=0.84 and W=1.5 at L=0.15, PMOS at L=0.5 and L=1) each cut their own share but brought 25 to
* 40% of supply pushing back at tt or ss_cold (the tail's drain node, discharged while its switch is off,
* shares its charge with the output at every turn-on; design notes, mismatch).
*
* Units: NMOS W=1 L=8, PMOS W=2 L=8. Long L keeps the starving devices in saturation with drain swings
* of a volt and lowers their mismatch per unit area. Each unit is its own instance so that mismatch is
* drawn per device and the layout can place the units in one common-centroid row per type.
*
.subckt ring VBN ENQ RING VBP SU VDD VSS
* --- bias: NMOS diode (4 units) takes IRING + IFLOOR; a 1-unit copy (IRING/4) feeds the PMOS diode (1 unit)
XMNDA VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNDB VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNDC VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNDD VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNC  VBP VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPD  VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* --- stage 1: NAND(ENQ, RING), head over the parallel pull-up, tail under the series pull-down
* head: 6 PMOS units = 3x the tail current
XMH0A sp0 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMH0B sp0 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMH0C sp0 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMH0D sp0 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMH0E sp0 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMH0F sp0 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* switches: minimum devices, the starving devices set the current; ENQ's PMOS holds n1 high when parked
XMPA0 n1 RING sp0 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPE0 n1 ENQ  sp0 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* RING's NMOS next to the output, ENQ's below it (ENQ is static while running)
XMNA0 n1 RING sx0 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNE0 sx0 ENQ sn0 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* tail: 2 NMOS units = IRING/2
XMT0A sn0 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT0B sn0 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* --- stage 2: starved inverter n1 -> n2
XMH1A sp1 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMH1B sp1 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMH1C sp1 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMH1D sp1 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMH1E sp1 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMH1F sp1 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP1  n2 n1 sp1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN1  n2 n1 sn1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT1A sn1 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT1B sn1 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* --- stage 3: starved inverter n2 -> RING
XMH2A sp2 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMH2B sp2 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMH2C sp2 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMH2D sp2 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMH2E sp2 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMH2F sp2 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2  RING n2 sp2 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN2  RING n2 sn2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT2A sn2 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT2B sn2 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* --- timing capacitors: 3 x 3 um MIM (about 18 fF) on each stage output, so that 2 to 8 MHz needs
* only 25 to 130 nA of IRING and the switches' own capacitance (under 2 fF) does not set the period.
* Returned to VDD, not VSS (design review R16): both trips sit a fixed distance below VDD, so a node
* whose charge is held against VDD keeps its distance to the trip when VDD moves faster than the ring.
* Against VSS, 30 mV of 0.62 MHz ripple spread CLKOUT's period by 3.9% at tt; against VDD, 1.4%
* (modes_ripple, schematic; static change for +-30 mV 0.46% in both; design notes, ripple)
XC1 n1   VDD sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XC2 n2   VDD sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XC3 RING VDD sky130_fd_pr__cap_mim_m3_1 W=3 L=3
* --- start-up pull (design review R13): with EN tied high, VDD ramping, VBN charged only by IRING
* (2 pF of tail gates on about 80 nA at the 1 MHz point) took over 10 us, and VBP sat at VDD (heads off).
* XCSU couples the ramp onto SU; while SU is high, XMKN (a follower from VDD) lifts VBN, XMKP pulls
* VBP down (heads on) and vtoi pulls its PMOS diode's gate down. XMSD (2 diode units) discharges SU
* once VBN nears its working level; SU then rests at VSS with no DC path, so the pull is off in
* operation (XMKN's VGS = -VBN) and adds no current. An over-lift of VBN is harmless: the 4-unit
* diode sinks the excess within a fraction of a microsecond.
XCSU SU VDD sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XMSDA SU VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSDB SU VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKN VDD SU VBN VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKP VBP SU VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* The ring is drawn (layout/ring.py) and simulated extracted; its wiring comes from the extraction, so
* it carries no wire-load estimates.
.ends ring
