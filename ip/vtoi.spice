* vtoi: VCTRL to IRING, scaled by the 2-bit range code.
*
* I1 = (VCTRL - VGS1)/R: an NMOS follower (XM1) over a res_high_po string. gm1*R is only a few near
* 1 MHz and XM1's source rides 0 to 0.4 V above the substrate, so the slope is about 1/(n*R) with n of
* 1.3 to 1.4 (design review R7): R was set from the simulated dI1/dVCTRL of benches/blocks/vtoi_dc.sp,
* not from 1/R. I1 runs in a PMOS diode (20 units) under a low-voltage cascode (gate VCASP from bias);
* the output mirror has 5 units always on and groups of 2, 3 and 4 units switched in their cascode legs,
* so RANGE 00/01/10/11 gives 5/7/10/14 units (steps of about 1.4x, span 2.8x) and the diode never
* sees a switch. VCTRL is a gate only (no DC current), so a loop filter can drive it.
*
* PMOS unit W=1 L=8: I1 of up to about 0.6 uA is 30 nA a unit, and L=8 keeps the mirror's Vt
* mismatch per unit area low and its output resistance high against the ring diode's 0.6 to 0.9 V.
*
.subckt vtoi VCTRL RANGE1 RANGE0 VCASP IRING VDD VSS
* --- V to I: follower and resistor (10 x 80 um of 0.35 um res_high_po in series, about 0.8 MOhm)
* W/L = 2/4 puts VGS near 0.55 V at 0.3 uA, which with R sets the intercept V0 near 0.57 V at tt
XM1 vgp_c VCTRL vs VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR1 vs  r1  VSS sky130_fd_pr__res_high_po W=0.35 L=80
XR2 r1  r2  VSS sky130_fd_pr__res_high_po W=0.35 L=80
XR3 r2  r3  VSS sky130_fd_pr__res_high_po W=0.35 L=80
XR4 r3  r4  VSS sky130_fd_pr__res_high_po W=0.35 L=80
XR5 r4  r5  VSS sky130_fd_pr__res_high_po W=0.35 L=80
XR6 r5  r6  VSS sky130_fd_pr__res_high_po W=0.35 L=80
XR7 r6  r7  VSS sky130_fd_pr__res_high_po W=0.35 L=80
XR8 r7  r8  VSS sky130_fd_pr__res_high_po W=0.35 L=80
XR9 r8  r9  VSS sky130_fd_pr__res_high_po W=0.35 L=80
XR10 r9 VSS VSS sky130_fd_pr__res_high_po W=0.35 L=80
* --- PMOS diode, 20 units as four W=5 devices, with its low-voltage cascode; the diode's gate is
* taken from the cascode's drain (vgp_c) so the mirror device keeps Vds = VDD - VCASP - VGS(cascode)
XMD1 xd vgp_c VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMD2 xd vgp_c VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMD3 xd vgp_c VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMD4 xd vgp_c VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
* cascode: W/L = 20/1 so its VGS at 0.6 uA stays near |Vtp| and leaves XMD* out of triode
XMDC vgp_c VCASP xd VDD sky130_fd_pr__pfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* --- output: 5 units always on
XMO0 xo0 vgp_c VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMC0 IRING VCASP xo0 VDD sky130_fd_pr__pfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* group 1: 2 units, on for codes 01, 10, 11 (switch gate = NOR(RANGE1, RANGE0))
XMO1 xo1 vgp_c VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC1 yo1 VCASP xo1 VDD sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS1 IRING s1b yo1 VDD sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* group 2: 3 units, on for codes 10, 11 (switch gate = NOT RANGE1)
XMO2 xo2 vgp_c VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMC2 yo2 VCASP xo2 VDD sky130_fd_pr__pfet_01v8 W=3 L=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMS2 IRING s2b yo2 VDD sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* group 3: 4 units, on for code 11 (switch gate = NAND(RANGE1, RANGE0))
XMO3 xo3 vgp_c VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC3 yo3 VCASP xo3 VDD sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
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
* --- wire estimates
CWVS vs    VSS 2f ; wire estimate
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
