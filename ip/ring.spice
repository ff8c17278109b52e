* ring: three-stage current-starved ring at twice the output frequency (2 to 8 MHz), third circuit's
* VDD-referred stage (design review R23), written as a test vehicle for the Schmitt restorer's design
* deck (benches/blocks/schmitt_ring.sp). Sizes as the review's stage, not tuned here.
*
* Ports: VBN   the NMOS diode: IRING (from vtoi) and IFLOOR (from bias) are summed here
*        ENQ   enable as the divider's latch passes it; 0 parks the ring (n1 high, n2 low, RING high)
*        RING  the third stage's output, to the Schmitt only
*        VBP   the PMOS diode's gate, for the Schmitt's replica stage
*        SU    the start-up pull's node
*
* Stage: a head of 6 PMOS units (1.5 IRING) through a PMOS switch W=1 L=0.5 onto the node; a tail of 2
* NMOS units (IRING/2) always on from the node to VSS; a PMOS diode clamp W=0.42 L=4 from VDD on the
* node, which holds the low level at VDD - VSG(clamp); a 1.8 x 1.8 um MIM from the node to VDD. The
* node swings from VDD - Vcl up to VDD; no device on it switches against VSS.
* Units: NMOS W=1 L=8, PMOS W=2 L=8, each its own instance.
* Junctions: ad = as = W*0.29, pd = ps = 2*(W + 0.29), single finger, um.
.subckt ring VBN ENQ RING VBP SU VDD VSS
* --- bias: NMOS diode (4 units) takes IRING + IFLOOR; a 1-unit copy (IRING/4) feeds the PMOS diode (1 unit)
XMNDA VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNDB VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNDC VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNDD VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNC VBP VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPD VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* --- stage 1: RING -> n1 (NAND with ENQ: ENQ's PMOS holds n1 high when parked, ENQ's NMOS opens the tail)
XMH0A sp0 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMH0B sp0 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMH0C sp0 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMH0D sp0 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMH0E sp0 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMH0F sp0 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS0 n1 RING sp0 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSE0 n1 ENQ sp0 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT0A n1 VBN st0 VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT0B n1 VBN st0 VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNE0 st0 ENQ VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCL0 n1 n1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC1 n1 VDD sky130_fd_pr__cap_mim_m3_1 W=1.8 L=1.8
* --- stage 2: n1 -> n2
XMH1A sp1 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMH1B sp1 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMH1C sp1 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMH1D sp1 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMH1E sp1 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMH1F sp1 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS1 n2 n1 sp1 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT1A n2 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT1B n2 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCL1 n2 n2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC2 n2 VDD sky130_fd_pr__cap_mim_m3_1 W=1.8 L=1.8
* --- stage 3: n2 -> RING
XMH2A sp2 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMH2B sp2 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMH2C sp2 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMH2D sp2 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMH2E sp2 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMH2F sp2 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS2 RING n2 sp2 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT2A RING VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT2B RING VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCL2 RING RING VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC3 RING VDD sky130_fd_pr__cap_mim_m3_1 W=1.8 L=1.8
* --- start-up pull (second circuit's, unchanged)
XCSU SU VDD sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XMSDA SU VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSDB SU VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKN VDD SU VBN VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKP VBP SU VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* --- wire estimates
CWSP0 sp0 VSS 2f ; wire estimate
CWSP1 sp1 VSS 2f ; wire estimate
CWSP2 sp2 VSS 2f ; wire estimate
CWST0 st0 VSS 2f ; wire estimate
CWN1 n1 VSS 2f ; wire estimate
CWN2 n2 VSS 2f ; wire estimate
CWVBN VBN VSS 5f ; wire estimate
CWVBP VBP VSS 5f ; wire estimate
.ends ring
