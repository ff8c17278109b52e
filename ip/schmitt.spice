* schmitt: restorer between the starved ring and the divider, third circuit (hand-written).
*
* Ports: RING  the ring's third node; the third circuit's stage refers both ends of its swing to VDD:
*              it rests at VDD - Vcl (the clamp's VSG) when low and rises to near VDD
*        VBP   the ring's PMOS diode gate: the replica's head, the copy that feeds vbns
*        VBN   the ring's NMOS diode gate: the replica's tail, the VBP helper's NMOS
*        CK    full-swing, non-inverting copy of RING to div2; high while the ring is parked
*
* Stages (design review R25, R32):
*   A   ONE ring stage at half the ring's current and the same current densities (head 3 of the
*       ring's 6 PMOS units, tail 1 of its 2 NMOS units on VBN itself, the ring's switch and clamp
*       devices), no timing MIM: it trips where the ring's stages trip and its levels are the ring's
*   hysteresis  one small tail unit on vbns switched onto A by B (while A is low): A's clamp then
*       carries more current, and A needs a lower RING to rise again; it regenerates A's edges
*   B   PMOS switch (gate A) from VDD against a 3-unit tail on vbns: no NMOS device sees A, so nothing
*       stays on at A's low level (R32); B goes to VDD while A is low and to VSS while A is high
*   C   inverter at L = 0.5, the taper's current-limited stage (its peak crowbar under a slow B fall)
*   CK  unstarved output inverter, PMOS twice the NMOS
* Bias of its own: vbns, an NMOS diode fed by a PMOS copy from VBP (IRING/16); B's and the
* hysteresis tails sit on it, so their drains' rail-to-rail swings never reach VBN (R15). The replica's
* own tail is on VBN: its drain stays between VDD - Vcl and VDD, in saturation, like the ring's tails.
*
* Figures: benches/blocks/schmitt_ring.sp, schematic, on the test-vehicle ring stage in ip/ring.spice
* (the review's stage, untuned): see doc/design-notes.md, "Third circuit", Schmitt, for each run.
* Junctions: ad = as = W*0.29, pd = ps = 2*(W + 0.29), single finger, um.
* Equal units in parallel (all four terminals shared) are one instance with mult=N m=N: N copies' current
* and capacitance, one mismatch draw scaled by 1/sqrt(N) (the group's spread).
.subckt schmitt RING VBP VBN CK VDD VSS
* --- own bias vbns: four of the ring's PMOS units in series from VBP (IRING/16, the diode's geometry:
* a single W=0.42 L=16 copy gave IRING/13 at 700 nA, tt, and IRING/2 at 40 nA, ss_cold) into one NMOS
* diode unit W=0.42 L=1; small units, so that the tails on vbns hang little gate on it (W=1 L=8 tails
* let B's rise lift vbns by 47 mV, 0.91 against 0.80 uA at 700 nA, tt, schmitt_ring). The MIM holds
* vbns against the kicks of B's tail (5 x 5 um, about 50 fF)
XMPBA cp1 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPBB cp2 VBP cp1 VDD sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPBC cp3 VBP cp2 VDD sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPBD vbns VBP cp3 VDD sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNB vbns vbns VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCBN vbns VSS sky130_fd_pr__cap_mim_m3_1 W=5 L=5
* --- VBP helper, scaled to what this block hangs on VBP (3 head units and the copy, against the
* ring's 18 heads and diode): a quarter of a diode unit's gm (IRING/16), two units in series each side
XMNPA VBP VBN np VSS sky130_fd_pr__nfet_01v8 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNPB np VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPPA pp VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPPB VBP VBP pp VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
* --- A: replica, half a ring stage. Head 3 PMOS units (0.75 IRING), the ring's unit W=2 L=8
XMH sp VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=3 m=3
* switch: the ring's device, W=1 L=0.5 (two in series, half its W/L, made A's node 35 fF and too slow)
XMS A RING sp VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* tail: 1 NMOS unit W=1 L=8 on VBN (IRING/4)
XMT A VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* clamp: the ring's PMOS diode W=0.42 L=4 (two in series doubled A's gate load)
XMC A A VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* --- hysteresis: one vbns unit onto A while B is high; a minimum switch, the least gate on B
XMNH A B sh VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTH sh vbns VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* --- B: PMOS switch W=0.42 L=0.5 (less drain on B than W=1) against 3 vbns units (2 left B at
* 0.31 V at tt, 700 nA; 4 cost 0.26 uA parked)
XMP2 B A VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT2 B vbns VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=3 m=3
* --- C: current-limited inverter, L = 0.5
XMP3 C B VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN3 C B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* --- CK: unstarved output inverter, PMOS twice the NMOS for equal rise and fall
XMP4 CK C VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN4 CK C VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* --- wire estimates
CWA A VSS 2f ; wire estimate
CWB B VSS 2f ; wire estimate
CWC C VSS 2f ; wire estimate
CWSP sp VSS 2f ; wire estimate
CWSH sh VSS 2f ; wire estimate
CWNP np VSS 2f ; wire estimate
CWPP pp VSS 2f ; wire estimate
CWBN vbns VSS 5f ; wire estimate
CWCP1 cp1 VSS 2f ; wire estimate
CWCP2 cp2 VSS 2f ; wire estimate
CWCP3 cp3 VSS 2f ; wire estimate
.ends schmitt
