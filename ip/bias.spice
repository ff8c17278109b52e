* bias: the 1 uA reference into VCASP (vtoi's cascode gate) and IFLOOR (the ring's floor current).
* Always on, EN or not (design review R4). Not self-biased: it lives on IREF, so it needs no start-up.
*
* IREF is sunk to VSS through an NMOS diode of five W=1 L=4 units (0.2 uA a unit, moderate inversion);
* one-unit copies set the branch currents.
*  - VCASP: 0.2 uA into a PMOS diode of W=1 L=8. Its VSG (about 1.18 V at tt, benches/blocks/vtoi_dc.sp)
*    exceeds the VSG of vtoi's W=20 L=1 cascode at up to 0.6 uA by more than the mirror devices' Vdsat
*    (about 0.1 V in weak inversion) + 50 mV, so the W=5 L=8 mirror devices keep 0.2 V or more of VSD.
*  - IFLOOR: a source into the ring's NMOS diode (the IFLOOR port is the VBN net), so that the clock
*    turns with VCTRL at 0 V, an empty loop filter (design review R6). IFLOOR = (6/5)(I0 - IST): I0
*    about 3.7 nA by counted mirrors (two NMOS units in series, 0.1 uA, into a PMOS diode of 26 equal
*    W=0.42 L=4 devices, one copied); IST the current of one unit of the ring's 4-unit NMOS diode, a
*    quarter of what VBN carries; then an NMOS mirror of 5 equal devices into 6 and a PMOS mirror of 3
*    into 3.
*    Why the steal: IST takes all of I0 once IRING + IFLOOR passes four times it (about 15 nA), so IFLOOR
*    adds nothing at the 1 MHz point (55 nA or more into VBN at every corner), while IRING + IFLOOR still
*    rises with VCTRL everywhere.
*    Into VBN with vtoi, EN low (whole top cell .dc, code 00, third circuit; scratch run 2026-12-26):
*    VCTRL 0 V 4.03 / 3.79 / 4.29 nA at tt / ss_cold / ff_hot. `python3 -m loutick.benches vctrl0 --corner
*    ff_hot` (VCTRL 0 V, code 00, schematic ring): CLKOUT 53.85 kHz, full swing. The second circuit's floor
*    added copies of its minimum switches' leakage (15.5 nA at ff_hot, where that ring stood still under
*    9 nA); this ring turns on the counted floor (design notes, third circuit, bias). The model
*    (loutick/model.py) reads this floor in its own lead and solves IRING = w I1 + IFLOOR(IRING).
*    Every ratio is a count of equal devices: a W=0.42 L=4 PMOS has a |Vth| 0.14 V lower than a
*    W=4.2 one (tt), so a 1/10 width ratio gave 2/3; a W=0.42 NMOS copy of the W=1 diode and a
*    W=8.4 into W=0.42 NMOS mirror left the first floor 0.55 times as large at ss_cold as at tt
*    (0.21 against 0.38 nA), counted units 0.93 times. A one-step mirror of 1/190 by length (W=4 L=1
*    into W=0.42 L=20) failed the model's parameter check at ss_cold (design-notes, bias).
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
* IFLOOR branch: two units of the IREF diode in series, about 0.1 uA (a unit's length doubled: the
* ratio is a count at every corner, at half a parallel unit's current)
XMN2  vf1 IREF vs2 VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2B vs2 IREF VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* PMOS diode of 26 equal devices, one copy: I0 = 1/26, about 3.7 nA into vf2
XMPF1 vf1 vf1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=26 m=26
XMPF2 vf2 vf1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* IST: one unit of the ring's NMOS diode (W=0.5 L=20, the diode has 4) on VBN: a quarter of what VBN
* carries, so it takes all of I0 once IRING + IFLOOR passes four times I0 (about 15 nA), and IFLOOR adds
* nothing at the 1 MHz point. The second circuit's floor also copied the leakage of two off minimum
* PMOS switches (ILK, 11 nA at ff_hot), because its ring stood still under 9 nA at ff_hot; the third
* circuit's ring (PMOS switch W=1 L=0.5) turns on the counted floor alone: VCTRL 0 V, code 00, whole
* clock, `python3 -m loutick.benches vctrl0 --corner ff_hot` (schematic ring): 53.85 kHz, full swing, on
* 4.29 nA (whole top cell .dc at VCTRL 0 V: 4.03 / 3.79 / 4.29 nA at tt / ss_cold / ff_hot)
XMST  vf2 IFLOOR VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
* NMOS diode of 5 equal devices, 6 copies: 6/5
XMNF2 vf2 vf2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=5 m=5
XMNF3 vf3 vf2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=6 m=6
* PMOS diode of 3 equal devices, 3 copies: 1/1, the source IFLOOR
XMPF3 vf3 vf3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=3 m=3
XMPO  IFLOOR vf3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=3 m=3
* wire estimates (bias nets)
CWIR IREF  VSS 5f ; wire estimate
CWCP VCASP VSS 5f ; wire estimate
CWS2 vs2   VSS 5f ; wire estimate
CWF1 vf1   VSS 5f ; wire estimate
CWF2 vf2   VSS 5f ; wire estimate
CWF3 vf3   VSS 5f ; wire estimate
.ends bias
