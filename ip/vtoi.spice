* vtoi: VCTRL to IRING, scaled by the 2-bit range code, with a limit on the top current.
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
* Limit (design review R14, R26): with VCTRL at VDD, IRING must stay inside what the ring, the Schmitt and
* div2 follow, at most twice f(1.1 V) on each code, and it must cost nothing inside the tuning range. A
* device in series with I1 cannot do both: under the string it sits inside the follower's degeneration
* (the second circuit's clamp there, a copy of the IREF diode, cost 9.7, 7.8 and 12.1% of IRING at code 11,
* VCTRL 1.1 V, at tt, ss_cold and ff_hot against the clamp shorted: vtoi_dc.sp's harness, schematic), and
* a PMOS in the diode's leg has no headroom at ss_cold (vgp_c is 0.54 V at 1.1 V there). So the limit
* injects, feed-forward: a replica of the follower (XMLF1-3) over a string 3.125 times XM1's draws about a
* third of I1 at the same VGS from node lx, which XMLS feeds with 0.2 uA. Up to I1 = 3.125 x 0.2 uA
* (0.62 uA; IRING 2.1 uA on code 11) the replica takes less than XMLS gives: lx rests at VDD and the
* injection mirror XMLD/XMLI is off. Beyond, XMLD takes the excess and XMLI puts three times it into
* vgp_c, in place of the diode's own current, so the diode and every output group stay near the knee
* whatever VCTRL does. No loop, and VCTRL still drives gates only. benches/blocks/vtoi_limit.sp (vtoi and
* bias alone, code 11, schematic), tt / ss_cold / ff_hot: IRING at 1.1 V 1557.7 / 1324.4 / 1822.3 nA, the
* same to 0.01% with lx tied to VDD (the limit held off); IRING at VDD over IRING at 1.1 V 1.40 / 1.44 /
* 1.32 (largest 1.48, at 1.34 V, ss_cold), against 1.97 / 1.66 / 2.21 with the limit held off. The whole
* clock (modes_rails, ring extracted): f(VDD) over f(1.1 V), worst code, 1.515 at tt and 1.443 at ss_cold.
* Cost: the replica's I1/3.125, about 0.11 uA at the trimmed 4 MHz point at tt (power bench below).
*
* RANGE changes while running (design review R27): a switched group is never cut. Each has two switches
* on its cascode's drain yo, one to IRING and one (XMS1D..XMS3D) to VSS, with complementary gates; both
* are the same W=1 L=1 PMOS with its gate at VSS when on, so yo sits at that switch's VSG either way, and
* xo and vgp_c carry the same current whatever the code. Cut, an off group's xo and yo rose to VDD and
* dumped their charge into VBN when it turned on: 01 -> 10 made the first period 12 to 34% fast. Steered
* (benches/modes_range.sp, ring extracted): every change of one group reads 0.485 to 0.50 (pulse x the
* faster f) at tt, ss_cold and ff_hot, and vgp_c and yo hold within 2 mV across 00 -> 11 (ff_hot); 00 -> 11
* overshot for the second circuit's VBP (0.399 at tt); on the drawn third-circuit ring and its Schmitt
* range_step_pulse reads 0.4818 / 0.4663 / 0.4877 at tt / ss_cold / ff_hot (modes_range). Cost: the off
* groups' current, 9/8 I1 on code 10, tt's trimmed code: with the replica, idd 8.413 uA at tt against 7.882 before
* (`signoff sim signoff/loutick.toml power --corner tt`, ring extracted).
*
* Equal units in parallel (all four terminals shared) are written as one instance with mult=N m=N: m=N
* makes N copies of the kit's device (the currents and capacitances of N instances), and mult=N scales
* the kit's mismatch draw by 1/sqrt(N) (models_fet.spice: the delvto mismatch term is over
* sqrt(l*w*mult)), the spread of the sum of N independent units. A group is one draw, so the units inside
* it are not matched to each other, which nothing here needs; groups are matched to each other by their
* own draws. Written so, a whole-clock transient takes about half the time (doc/design-notes.md, numerics).
.subckt vtoi VCTRL RANGE1 RANGE0 VCASP IRING SU VDD VSS
* --- V to I: follower and resistor (8 x 80 um of 0.35 um res_high_po in series, about 0.64 MOhm). With
* the second circuit's ring, 8 x 88 um (0.7 MOhm) held range_high's margin at ss_cold (the clamp's triode
* drop no longer adds to R); the third circuit's ring, drawn, runs slower at the top of its current range,
* and 8 x 88 um left ss_cold's top code at 4.227 MHz at 1.1 V against the 4.4 MHz margin (`signoff run`
* of the integrated circuit, ring extracted), so the string is back at 80 um a segment (the limit's
* string below scaled with it, so its knee keeps its place against IRING at 1.1 V)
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
XR8 r7  VSS VSS sky130_fd_pr__res_high_po W=0.35 L=80
* --- limit (see above). Replica follower: three units of XM1 in series, about the W/L of L=42 at a third
* of I1 over the third string (a single L=42 device lies outside the kit's model bins); its string is 25
* segments of XM1's (80 um each, as the main string's), 3.125 times its 8, so the replica draws I1/3.125 at XM1's VGS. 25 segments put the
* knee 19% above IRING at 1.1 V at ff_hot, the corner with the most current there (27, 28 and 29 segments
* over a 9-segment string: knees at 1.16, 1.19 and 1.24 at ff_hot, largest ratio to VDD 1.44 / 1.48 /
* 1.50 at ss_cold; scratch runs of vtoi_limit.sp's harness)
XMLF1 lx  VCTRL lf1 VSS sky130_fd_pr__nfet_01v8 W=2 L=14 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLF2 lf1 VCTRL lf2 VSS sky130_fd_pr__nfet_01v8 W=2 L=14 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLF3 lf2 VCTRL lr  VSS sky130_fd_pr__nfet_01v8 W=2 L=14 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRL01 lr  l01 VSS sky130_fd_pr__res_high_po W=0.35 L=80
XRL02 l01 l02 VSS sky130_fd_pr__res_high_po W=0.35 L=80
XRL03 l02 l03 VSS sky130_fd_pr__res_high_po W=0.35 L=80
XRL04 l03 l04 VSS sky130_fd_pr__res_high_po W=0.35 L=80
XRL05 l04 l05 VSS sky130_fd_pr__res_high_po W=0.35 L=80
XRL06 l05 l06 VSS sky130_fd_pr__res_high_po W=0.35 L=80
XRL07 l06 l07 VSS sky130_fd_pr__res_high_po W=0.35 L=80
XRL08 l07 l08 VSS sky130_fd_pr__res_high_po W=0.35 L=80
XRL09 l08 l09 VSS sky130_fd_pr__res_high_po W=0.35 L=80
XRL10 l09 l10 VSS sky130_fd_pr__res_high_po W=0.35 L=80
XRL11 l10 l11 VSS sky130_fd_pr__res_high_po W=0.35 L=80
XRL12 l11 l12 VSS sky130_fd_pr__res_high_po W=0.35 L=80
XRL13 l12 l13 VSS sky130_fd_pr__res_high_po W=0.35 L=80
XRL14 l13 l14 VSS sky130_fd_pr__res_high_po W=0.35 L=80
XRL15 l14 l15 VSS sky130_fd_pr__res_high_po W=0.35 L=80
XRL16 l15 l16 VSS sky130_fd_pr__res_high_po W=0.35 L=80
XRL17 l16 l17 VSS sky130_fd_pr__res_high_po W=0.35 L=80
XRL18 l17 l18 VSS sky130_fd_pr__res_high_po W=0.35 L=80
XRL19 l18 l19 VSS sky130_fd_pr__res_high_po W=0.35 L=80
XRL20 l19 l20 VSS sky130_fd_pr__res_high_po W=0.35 L=80
XRL21 l20 l21 VSS sky130_fd_pr__res_high_po W=0.35 L=80
XRL22 l21 l22 VSS sky130_fd_pr__res_high_po W=0.35 L=80
XRL23 l22 l23 VSS sky130_fd_pr__res_high_po W=0.35 L=80
XRL24 l23 l24 VSS sky130_fd_pr__res_high_po W=0.35 L=80
XRL25 l24 VSS VSS sky130_fd_pr__res_high_po W=0.35 L=80
* XMLS: the knee's reference, 0.2 uA, a copy of the bias block's VCASP diode (W=1 L=8, the same device)
XMLS lx VCASP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* XMLD, XMLI: the injection mirror, 1 : 3 against the replica's 1 : 3.125, so the limited IRING still
* rises a little with VCTRL (it falls 0.3% at most past the knee at tt, 2.5% at ss_cold). Units of the diode
* (W=2 L=8), so lx sits where vgp_c does and the replica runs out of headroom near VDD as XM1 does: with
* W=1 L=2 units the limited IRING fell 10% from the knee to VDD at tt (scratch run), with these it rises 3%
XMLD lx lx VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLI vgp_c lx VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=3 m=3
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
* XMS1D: the group's current to VSS while it is off (gate s1 = NOT s1b); the same device as XMS1, so yo1
* stays at one level whichever conducts
XMS1D VSS s1 yo1 VDD sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* group 2: 6 units, on for codes 10, 11 (switch gate = NOT RANGE1)
XMO2 xo2 vgp_c VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=6 m=6
XMC2 yo2 VCASP xo2 VDD sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=6 m=6
XMS2 IRING s2b yo2 VDD sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* XMS2D: as XMS1D, for group 2
XMS2D VSS s2 yo2 VDD sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* group 3: 9 units, on for codes 11 (switch gate = NAND(RANGE1, RANGE0))
XMO3 xo3 vgp_c VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=9 m=9
XMC3 yo3 VCASP xo3 VDD sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=9 m=9
XMS3 IRING s3b yo3 VDD sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* XMS3D: as XMS1D, for group 3
XMS3D VSS s3 yo3 VDD sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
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
* s1, s2, s3: the complements, for the dump switches (minimum inverters)
XNI1 s1 s1b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPI1 s1 s1b VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNI2 s2 s2b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPI2 s2 s2b VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNI3 s3 s3b VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPI3 s3 s3b VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* --- no decoupling on IRING (VBN): 8 NMOS gate units (4.2 pF) once held VBN's running mean against the
* kicks of the Schmitt's tails (R15), but set VBN's time constant to microseconds at the 1 MHz point,
* and power-up with EN tied high settled to 8% at ff_hot (limit 2%). The Schmitt's tails now sit on a
* diode of their own (ip/schmitt.spice), and VBN needs none (design notes, restart).
* --- wire estimates
CWVS vs    VSS 2f ; wire estimate
CWLX lx    VSS 2f ; wire estimate
CWLR lr    VSS 2f ; wire estimate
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
CWT1 s1    VSS 2f ; wire estimate
CWT2 s2    VSS 2f ; wire estimate
CWT3 s3    VSS 2f ; wire estimate
CWP1 p1    VSS 2f ; wire estimate
CWN3 n3    VSS 2f ; wire estimate
.ends vtoi
