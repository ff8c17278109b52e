* bias: the 1 uA reference into VCASP (vtoi's cascode gate) and IFLOOR (the ring's floor current).
* Always on, EN or not (design review R4). Not self-biased: it lives on IREF, so it needs no start-up.
*
* IREF is sunk to VSS through an NMOS diode of five W=1 L=4 units (0.2 uA a unit, moderate inversion);
* one-unit copies set the branch currents.
*  - VCASP: 0.2 uA into a PMOS diode of W=1 L=8. Its VSG (about 1.18 V at tt, benches/blocks/vtoi_dc.sp)
*    exceeds the VSG of vtoi's W=20 L=1 cascode at up to 0.6 uA by more than the mirror devices' Vdsat
*    (about 0.1 V in weak inversion) + 50 mV, so the W=5 L=8 mirror devices keep 0.2 V or more of VSD.
*  - IFLOOR: about 0.4 nA, a source into the ring's NMOS diode, made by three mirrors of equal
*    L = 4: an NMOS copy (about 100 nA), a PMOS mirror of 4 equal W=0.42 diodes into one (1/4), an NMOS
*    mirror of W=8.4 into W=0.42 (1/19, measured), and once more a PMOS 1/4: about 1% of the 40 nA that
*    IRING needs near 1 MHz at tt (budget 2%), far below f(0.5 V). It keeps the ring turning when VCTRL
*    is at or under the intercept (design review R6). The PMOS ratios are set by counting equal
*    devices, not by width: a W=0.42 PMOS has a |Vth| 0.14 V lower than a W=4.2 one at L = 4 (tt), so a
*    1/10 width ratio gave 2/3. A one-step mirror of 1/190 by length (W=4 L=1 into W=0.42 L=20) gave
*    3.7 nA at tt and 8.8 nA at ss_cold, and its L=20 device failed the model's parameter check at
*    ss_cold (design-notes, bias). Extra current about 0.13 uA.
*
* Equal units in parallel (all four terminals shared) are written as one instance with mult=N m=N: m=N
* makes N copies of the kit's device (the currents and capacitances of N instances), and mult=N scales
* the kit's mismatch draw by 1/sqrt(N) (models_fet.spice: the delvto mismatch term is over
* sqrt(l*w*mult)), the spread of the sum of N independent units. A group is one draw, so the units inside
* it are not matched to each other, which nothing here needs; groups are matched to each other by their
* own draws. Written so, a whole-clock transient takes about half the time (doc/design-notes.md, numerics).
.subckt bias IREF VCASP IFLOOR VDD VSS
XMN0 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=5 m=5
* VCASP branch: one unit (0.2 uA) into the PMOS diode
XMN1  VCASP IREF VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPC  VCASP VCASP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* IFLOOR branch: an NMOS copy of 0.42 um against the diode's 5 um (about 100 nA)
XMN2  vf1 IREF VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* PMOS diode of 4 equal devices, one copy: 1/4
XMPF1 vf1 vf1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4
XMPF2 vf2 vf1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* NMOS diode of 8.4 um, one 0.42 um copy: 1/19
XMNF2 vf2 vf2 VSS VSS sky130_fd_pr__nfet_01v8 W=8.4 L=4 ad=2.436 as=2.436 pd=17.38 ps=17.38
XMNF3 vf3 vf2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* PMOS diode of 4 equal devices, one copy: 1/4, the source IFLOOR
XMPF3 vf3 vf3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4
XMPO  IFLOOR vf3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* wire estimates (bias nets)
CWIR IREF  VSS 5f ; wire estimate
CWCP VCASP VSS 5f ; wire estimate
CWF1 vf1   VSS 5f ; wire estimate
CWF2 vf2   VSS 5f ; wire estimate
CWF3 vf3   VSS 5f ; wire estimate
.ends bias
