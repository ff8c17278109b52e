* schmitt: restorer between the starved ring and the divider, third circuit (hand-written).
*
* Ports: RING  the ring's third node; the third circuit's stage refers both ends of its swing to VDD:
*              it rests at VDD - Vcl (the clamp's VSG) when low and rises to 24 to 58 mV under VDD
*              (40 to 700 nA, tt, ss_cold, ff_hot, tt_cold; ring_range in the ring's design notes)
*        VBP   the ring's PMOS diode gate: the replica's and the detector's heads, the copy that feeds vbns
*        VBN   the ring's NMOS diode gate: the replica's tail, the VBP helper's NMOS
*        CK    full-swing, non-inverting copy of RING to div2; high while the ring is parked
*
* Stages (design review R8, R25, R32):
*   A   ONE ring stage at half the ring's current and the same densities (head 3 of the ring's 6 PMOS
*       units, tail 1 of its 2 NMOS units W=0.5 L=20 on VBN, the ring's switch and clamp), no timing
*       MIM: it trips where the ring's stages trip and its levels are the ring's
*   hysteresis  one vbns unit switched onto A by B (while A is low): A's clamp then carries more
*       current, and A needs a lower RING to rise again; it regenerates A's edges
*   D   RING-low detector: its own head (1 PMOS unit, IRING/4) through a second switch on RING into an
*       NMOS diode dn, emptied by one vbns unit (IRING/16) while RING is high
*   B   pull-up: a PMOS switch from VDD with A on its gate, a mirror of A's clamp (on while A is low,
*       8 times its W/L); pull-down: 4 mirror units of dn (up to 0.75 IRING, only while RING is
*       low). Each level is a current ratio: A low, the switch against what is left in dn's mirror; RING
*       low, the mirror against the switch at VSG = VDD - A (30 to 60 mV). No NMOS sees A (R32), and no
*       current flows in B while the ring is parked (RING high: the mirror is empty)
*   C   inverter at L = 0.5, the taper's current-limited stage (its peak crowbar under B's fall)
*   CK  unstarved output inverter, PMOS twice the NMOS
* Bias of its own: vbns, an NMOS diode fed by a PMOS copy from VBP (IRING/16); the hysteresis tail and
* dn's emptying unit sit on it, so their drains' swings never reach VBN (R15). A's tail is on VBN: its
* drain stays between VDD - Vcl and VDD, in saturation, like the ring's tails.
*
* Figures: benches/blocks/schmitt_ring.sp and the lowend runs, schematic, on the ring of ip/ring.spice
* (NMOS units W=0.5 L=20): see doc/design-notes.md, "Third circuit", Schmitt, for each run.
* Junctions: ad = as = W*0.29, pd = ps = 2*(W + 0.29), single finger, um.
* Equal units in parallel (all four terminals shared) are one instance with mult=N m=N: N copies' current
* and capacitance, one mismatch draw scaled by 1/sqrt(N) (the group's spread).
.subckt schmitt RING VBP VBN CK VDD VSS
* --- own bias vbns: four of the ring's PMOS units in series from VBP (IRING/16, the diode's geometry:
* a single W=0.42 L=16 copy gave IRING/13 at 700 nA, tt, and IRING/2 at 40 nA, ss_cold) into one NMOS
* diode unit W=0.42 L=1; small units, so that the tails on vbns hang little gate on it. The MIM holds
* vbns against the kicks of the tails' drains (5 x 5 um, about 50 fF)
XMPBA cp1 VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPBB cp2 VBP cp1 VDD sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPBC cp3 VBP cp2 VDD sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPBD vbns VBP cp3 VDD sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNB vbns vbns VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCBN vbns VSS sky130_fd_pr__cap_mim_m3_1 W=5 L=5
* --- VBP helper, scaled to what this block hangs on VBP (4 head units and the copy, against the
* ring's 18 heads and diode): IRING/16, four of the ring's NMOS units in series on VBN (one unit is
* IRING/4) into two PMOS W=2 L=16 in series (the diode's density at IRING/16)
XMNPA VBP VBN np VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNPB np VBN np2 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNPC np2 VBN np3 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNPD np3 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPPA pp VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPPB VBP VBP pp VDD sky130_fd_pr__pfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
* --- A: replica, half a ring stage. Head 3 PMOS units (0.75 IRING), the ring's unit W=2 L=8
XMH sp VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=3 m=3
* switch: the ring's device, W=1 L=0.5 (two in series, half its W/L, made A's node 35 fF and too slow)
XMS A RING sp VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* tail: 1 NMOS unit of the ring, W=0.5 L=20 on VBN (IRING/4); it sets only the trip, not the period
XMT A VBN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
* clamp: the ring's PMOS diode W=0.42 L=4 (two in series doubled A's gate load)
XMC A A VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* --- hysteresis: one vbns unit onto A while B is high; a minimum switch, the least gate on B
XMNH A B sh VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTH sh vbns VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* --- D: RING-low detector. Head 1 PMOS unit (IRING/4); switch W=0.42 L=0.5 on RING (1.8 fF more on
* RING: f(RING) 6.52 against 6.60 MHz without it, 700 nA, tt, schmitt_ring); its threshold moves only
* when B is pulled down, not the period
XMH2 sq VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS2 dn RING sq VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* dn's diode W=0.42 L=1 (the vbns unit), and one vbns unit that empties dn while RING is high. dn carries
* five gates (about 18 fF) and does not empty within a period at 700 nA, ff_hot: 0.28 to 0.56 V with the
* unit, 0.41 to 0.57 V without it (scratch probe of ring + Schmitt, schematic); B's switch then carries
* what the mirror still draws while A is low (20 to 50 nA there). Parked, dn empties fully
XMDN dn dn VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTD dn vbns VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* --- B: PMOS switch W=0.42 L=0.5 from VDD (gate A; W/L 8 times the clamp's), against 4 mirror units
* of dn (4 x 3/16 IRING while RING is low). 8 units were slower and drew more (dn's gate load doubled)
XMP2 B A VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPD B dn VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4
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
CWSQ sq VSS 2f ; wire estimate
CWDN dn VSS 2f ; wire estimate
CWSH sh VSS 2f ; wire estimate
CWNP np VSS 2f ; wire estimate
CWNP2 np2 VSS 2f ; wire estimate
CWNP3 np3 VSS 2f ; wire estimate
CWPP pp VSS 2f ; wire estimate
CWBN vbns VSS 5f ; wire estimate
CWCP1 cp1 VSS 2f ; wire estimate
CWCP2 cp2 VSS 2f ; wire estimate
CWCP3 cp3 VSS 2f ; wire estimate
.ends schmitt
