* vtoi: VCTRL to IRING, scaled by the 2-bit range code, with a clamp on the top current.
*
* I1 = (VCTRL - VGS1)/R: an NMOS follower (XM1) over a res_high_po string. gm1*R is only a few near
* 1 MHz and XM1's source rides 0 to 0.4 V above the substrate, so the slope is about 1/(n*R) with n of
* 1.3 to 1.4 (design review R7): R was set from the simulated dI1/dVCTRL of benches/blocks/vtoi_dc.sp,
* not from 1/R. I1 runs in a PMOS diode of 8 units under low-voltage cascodes (gate VCASP from bias);
* the output mirror has 8 units always on and groups of 4, 6 and 9 units switched in their cascode
* legs, so RANGE 00/01/10/11 gives IRING = I1 x 8/8, 12/8, 18/8, 27/8: steps of x1.5, a span of x3.4,
* which covers the corners' spread of f at a fixed code and VCTRL (x3.2 from ss_cold to ff_hot) with a
* code inside each corner's window (doc/design-notes.md, range and V0). The diode never sees a switch.
* VCTRL is a gate only (no DC current), so a loop filter can drive it.
*
* Unit: a PMOS mirror device W=2 L=8 with its own cascode W=2 L=1, repeated (design review R11: width-
* scaled groups gave 1 : 1.64 : 2.41 : 3.29 at ss_cold, since narrow PMOS devices have a lower |Vth|).
* Every group, the diode included, is a count of equal units (one instance with mult and m, below), so the
* weights hold at every corner (vtoi_dc.sp, with each unit its own instance: 26.997 to 26.999 for 27 at tt,
* ss_cold and ff_hot, VCTRL 0.8 to 1.8 V) and a group's mismatch is that of its units summed. L=8 keeps
* the mirror's Vt mismatch per unit area low and its output resistance high against the ring diode's 0.5
* to 0.9 V; L=16 halved vtoi's share of mismatch but put 9.5 pF on vgp_c, which then
* settled too slowly after power-up (design notes, start-up).
*
* Clamp (design review R14): XML, under the resistor string, is a copy of the bias block's IREF diode
* (VREF, 0.2 uA a unit). Below its saturation current it sits in triode, a few tens of mV; at VCTRL near
* VDD it saturates and holds I1, so IRING on the highest code stays inside what the ring, the Schmitt
* and div2 follow at every corner.
*
* Equal units in parallel (all four terminals shared) are written as one instance with mult=N m=N: m=N
* makes N copies of the kit's device (the currents and capacitances of N instances), and mult=N scales
* the kit's mismatch draw by 1/sqrt(N) (models_fet.spice: the delvto mismatch term is over
* sqrt(l*w*mult)), the spread of the sum of N independent units. A group is one draw, so the units inside
* it are not matched to each other, which nothing here needs; groups are matched to each other by their
* own draws. Written so, a whole-clock transient takes about half the time (doc/design-notes.md, numerics).
.subckt vtoi VCTRL RANGE1 RANGE0 VCASP IRING VREF SU VDD VSS
* --- V to I: follower and resistor (8 x 80 um of 0.35 um res_high_po in series, about 0.64 MOhm: the
* drawn ring runs 10 to 13% slower than its schematic at a fixed IRING, signoff/ring.toml's rows, and
* 0.8 MOhm left ss_cold's top code under the 4.4 MHz margin)
* W=2 L=14: from a sweep of the follower size (W=2 L=4, 1/4, 1/8, 0.5/8, 2/8, 2/14; vtoi_dc.sp with the
* ring's f(IRING)), the size whose intercept V0 lies inside 0.42 to 0.64 V at all three corners with the
* final ladder; its area (28 um2) keeps its share of mismatch small
XM1 vgp_c VCTRL vs VSS sky130_fd_pr__nfet_01v8 W=2 L=14 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR1 vs  r1  VSS sky130_fd_pr__res_high_po W=0.35 L=80
XR2 r1  r2  VSS sky130_fd_pr__res_high_po W=0.35 L=80
XR3 r2  r3  VSS sky130_fd_pr__res_high_po W=0.35 L=80
XR4 r3  r4  VSS sky130_fd_pr__res_high_po W=0.35 L=80
XR5 r4  r5  VSS sky130_fd_pr__res_high_po W=0.35 L=80
XR6 r5  r6  VSS sky130_fd_pr__res_high_po W=0.35 L=80
XR7 r6  r7  VSS sky130_fd_pr__res_high_po W=0.35 L=80
XR8 r7  rb  VSS sky130_fd_pr__res_high_po W=0.35 L=80
* clamp: units of the bias block's IREF diode (W=1 L=4, 0.2 uA each)
XML rb VREF VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=4 m=4
* --- start-up pull (design review R13): at power-up vgp_c rises with VDD (its mirror gates, a few pF,
* couple it to VDD) and I1 alone, about 0.1 uA at the 1 MHz point, took 7 us to pull it down to its
* working level (ss_cold, 24 units at L=16; design notes, start-up). While the ring's start-up signal SU is high, XMKV pulls vgp_c down; once SU
* falls the diode brings vgp_c back from below, which it does fast (its current grows with VSG).
XMKV vgp_c SU VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* --- PMOS diode, 8 units, each with its low-voltage cascode; the diode's gate is taken from the
* cascodes' drain (vgp_c) so a mirror device keeps Vds = VDD - VCASP - VGS(cascode)
XMD xd vgp_c VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=8 m=8
XMDC vgp_c VCASP xd VDD sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=8 m=8
* --- output: 8 units always on
XMO0 xo0 vgp_c VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=8 m=8
XMC0 IRING VCASP xo0 VDD sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=8 m=8
* group 1: 4 units, on for codes 01, 10, 11 (switch gate = NOR(RANGE1, RANGE0))
XMO1 xo1 vgp_c VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=4 m=4
XMC1 yo1 VCASP xo1 VDD sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=4 m=4
XMS1 IRING s1b yo1 VDD sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* group 2: 6 units, on for codes 10, 11 (switch gate = NOT RANGE1)
XMO2 xo2 vgp_c VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=6 m=6
XMC2 yo2 VCASP xo2 VDD sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=6 m=6
XMS2 IRING s2b yo2 VDD sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* group 3: 9 units, on for codes 11 (switch gate = NAND(RANGE1, RANGE0))
XMO3 xo3 vgp_c VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=9 m=9
XMC3 yo3 VCASP xo3 VDD sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=9 m=9
XMS3 IRING s3b yo3 VDD sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* --- code decode: static CMOS, minimum devices (it only switches when the code changes)
* s1b = NOR(RANGE1, RANGE0)
XN1A s1b RANGE1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN1B s1b RANGE0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1A p1  RANGE1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1B s1b RANGE0 p1  VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* s2b = NOT RANGE1
XN2  s2b RANGE1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2  s2b RANGE1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* s3b = NAND(RANGE1, RANGE0)
XN3A s3b RANGE1 n3  VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN3B n3  RANGE0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP3A s3b RANGE1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP3B s3b RANGE0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* --- no decoupling on IRING (VBN): 8 NMOS gate units (4.2 pF) once held VBN's running mean against the
* kicks of the Schmitt's tails (R15), but set VBN's time constant to microseconds at the 1 MHz point,
* and power-up with EN tied high settled to 8% at ff_hot (limit 2%). The Schmitt's tails now sit on a
* diode of their own (ip/schmitt.spice), and VBN needs none (design notes, restart).
* --- wire estimates
CWVS vs    VSS 2f ; wire estimate
CWRB rb    VSS 2f ; wire estimate
CWGP vgp_c VSS 5f ; wire estimate
CWXD xd    VSS 2f ; wire estimate
CWO0 xo0   VSS 2f ; wire estimate
CWO1 xo1   VSS 2f ; wire estimate
CWO2 xo2   VSS 2f ; wire estimate
CWO3 xo3   VSS 2f ; wire estimate
CWY1 yo1   VSS 2f ; wire estimate
CWY2 yo2   VSS 2f ; wire estimate
CWY3 yo3   VSS 2f ; wire estimate
CWS1 s1b   VSS 2f ; wire estimate
CWS2 s2b   VSS 2f ; wire estimate
CWS3 s3b   VSS 2f ; wire estimate
CWP1 p1    VSS 2f ; wire estimate
CWN3 n3    VSS 2f ; wire estimate
.ends vtoi
