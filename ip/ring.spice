* ring: three-stage current-starved ring at twice the output frequency (2 to 8 MHz).
*
* Ports: VBN   the NMOS diode: IRING (from vtoi) and IFLOOR (from bias) are summed here, and the
*              Schmitt's starved branch is biased from it; one net, so one port
*        ENQ   enable as the divider's latch passes it; 0 parks the ring (n1 high, n2 low, RING high)
*        RING  the third stage's output, to the Schmitt only
*        VBP   the PMOS diode's gate, for the Schmitt's starved branch
*
* Supply rejection (design review R2): every stage's head carries three times its tail's current
* (heads 6 PMOS units against the diode's 1, tails 2 NMOS units against the diode's 1). A rising
* input then turns a stage over only once its switch PMOS can carry less than the tail, and a falling
* input as soon as its switch PMOS can carry more than the tail: both trips sit near VDD - |Vtp|, so the
* slow, tail-limited falling edge travels about |Vtp| + a few hundred mV whatever VDD is, and only the
* fast (3x) rising edge sees VDD. Ring alone near 4 MHz (IRING 60 nA, 20 fF nodes), VDD 1.71 to 1.89 V:
* 1.9% at tt, 2.5% at ss_cold, 0.8% at ff_hot, against a 6% share (docs/design-notes.md, ring sweep).
* The price is a partial swing on the ring nodes (about 0.8 to 1.7 V at tt, 1.2 to 1.7 V at ff_hot):
* the Schmitt's input stage is a replica of a ring stage, so it trips where the ring does.
*
* Units: NMOS unit W=1 L=8, PMOS unit W=2 L=8. Long L keeps the starving devices in saturation with
* drain swings of a volt and lowers their mismatch per unit area (gm/ID about 20 at 30 to 250 nA,
* weak to moderate inversion). Each unit is its own instance so that mismatch is drawn per device and
* the layout can place the units in one common-centroid row per type.
*
.subckt ring VBN ENQ RING VBP VDD VSS
* --- bias: NMOS diode (1 unit) takes IRING + IFLOOR; a 1-unit copy feeds the PMOS diode (1 unit)
XMND  VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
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
* tail: 2 NMOS units = 2x IRING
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
* only 25 to 130 nA of IRING and the switches' own capacitance (under 2 fF) does not set the period
XC1 n1   VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XC2 n2   VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XC3 RING VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3
* --- wire estimates (removed once the ring is drawn and extracted)
CW1  n1   VSS 2f ; wire estimate
CW2  n2   VSS 2f ; wire estimate
CW3  RING VSS 2f ; wire estimate
CWP0 sp0  VSS 2f ; wire estimate
CWP1 sp1  VSS 2f ; wire estimate
CWP2 sp2  VSS 2f ; wire estimate
CWN0 sn0  VSS 2f ; wire estimate
CWN1 sn1  VSS 2f ; wire estimate
CWN2 sn2  VSS 2f ; wire estimate
CWX0 sx0  VSS 2f ; wire estimate
CWBN VBN  VSS 5f ; wire estimate
CWBP VBP  VSS 5f ; wire estimate
.ends ring
