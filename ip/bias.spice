* bias: the 1 uA reference into VCASP (vtoi's cascode gate) and IFLOOR (the ring's floor current).
* Always on, EN or not (design review R4). Not self-biased: it lives on IREF, so it needs no start-up.
*
* IREF is sunk to VSS through an NMOS diode of five W=1 L=4 units (0.2 uA a unit, moderate inversion);
* one-unit copies set the branch currents.
*  - VCASP: 0.2 uA into a PMOS diode of W=1 L=8. Its VSG (about 1.18 V at tt, benches/blocks/vtoi_dc.sp)
*    exceeds the VSG of vtoi's W=20 L=1 cascode at up to 0.6 uA by more than the mirror devices' Vdsat
*    (about 0.1 V in weak inversion) + 50 mV, so the W=5 L=8 mirror devices keep 0.2 V or more of VSD.
*  - IFLOOR: a 0.2 uA copy into a PMOS diode of W=4 L=1 (gate vfl), mirrored by a W=0.42 L=20 PMOS:
*    (0.42/20)/(4/1) = 1/190, about 1 nA, 2.5% of the 40 nA that IRING needs near 1 MHz at tt and far
*    below f(0.5 V); it keeps the ring turning when VCTRL is at or under the intercept (design review R6).
*
.subckt bias IREF VCASP IFLOOR VDD VSS
XMN0A IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN0B IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN0C IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN0D IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN0E IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* VCASP branch: one unit (0.2 uA) into the PMOS diode
XMN1  VCASP IREF VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPC  VCASP VCASP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* IFLOOR branch: one unit into a wide PMOS diode, mirrored down by 190
XMN2  vfl IREF VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF  vfl vfl VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPO  IFLOOR vfl VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* wire estimates (bias nets)
CWIR IREF  VSS 5f
CWCP VCASP VSS 5f
CWFL vfl   VSS 5f
.ends bias
