* schmitt: restorer between the starved ring and the divider (hand-written).
*
* Ports: RING  the ring's third node (partial swing; narrowest at ff_hot at the lowest tuned IRING,
*              1.56 to 1.85 V: a lowend run, mismatch sample 4, traced with ring and Schmitt nodes)
*        VBP   the ring's PMOS diode gate: the replica's heads, and the gate of the Schmitt's own NMOS bias
*        VBN   the ring's NMOS diode gate: only the gate of XMNP, which adds diode current to VBP
*        CK    full-swing, non-inverting copy of RING to div2; high while the ring is parked
*
* Bias of its own (design review R15, R13): the Schmitt's 18 NMOS tail units swing with every edge (B's
* tail drain from 0 to a volt), and on the ring's VBN those kicks lowered VBN's running mean against its
* level at rest, so the first periods after a rest ran fast (restart_min_xf 0.380 at ff_hot with no
* decoupling on VBN). VBN was then decoupled by 4.2 pF, whose time constant held power-up settling at
* 8% (ff_hot). Here the tails sit on vbns, a diode of the Schmitt's own fed by a PMOS copy from VBP,
* so their kicks never reach the ring's VBN and VBN needs no decoupling (restart_pulse 0.4544 and
* pwrup_settle 0.31% at ff_hot, CI run of 1b1c44d, ring extracted; design notes, restart).
* The replica's heads hang 24 units of gate on VBP (45 with the ring's); its single diode unit at IRING/4
* gave VBP a time constant of microseconds, so after IREF arrived late the period drifted for over
* 10 us. XMNP/XMPP add two diode units to VBP (three in all): design notes, IREF late.
*
* Stages (design review R3: only the input and hysteresis branch is starved; the taper limits crowbar):
*   A   replica of a ring stage, four times over (24 PMOS head units, 4 switch pairs, 8 NMOS tail
*       units), so it trips where the ring's own stages trip at every corner, however narrow the ring's
*       swing (ff_hot: under 0.3 V at the lowest tuned IRING)
*   hysteresis  a quarter of A's tail more, switched in by B while A is low (RING high): A then needs a
*       lower RING to rise again, so a slow RING edge cannot make two CK edges; it also regenerates
*       A's fall once B starts to rise
*   B   PMOS switch against an 8-unit tail from VBN: trips near VDD - |Vtp| like the ring, so it follows
*       A's narrow swing at ff_hot, where a plain inverter (trip near VDD/2) never switched
*       (design-notes, Schmitt). Its current is limited to A's tail current while A is mid-rail and is nil
*       once A is low (the NMOS switch is off) or high (the PMOS switch is off).
*   C   current-limited inverter, L = 0.5: B's tail-limited fall is slow; the long L keeps C's crowbar
*       near 1 uA peak and its gate load on B small (0.2 um2 a device, against 0.8 at L = 2, which
*       slowed B's fall and stopped CK at ff_hot)
*   CK  unstarved output inverter, PMOS 2x for equal edges: drives div2's CK pins (about 10 fF);
*       10-90% edges under 1.41 ns at all three corners (schmitt_ring, IRING 40 and 180 nA)
*
* Current (schmitt_ring, first circuit, whose A and B each had a 2-unit tail; both now have 8):
* tt 0.20 uA at 2 MHz ring, 0.66 uA at 8.3 MHz ring (budget 0.8 uA);
* ss_cold 0.07 / 0.27 uA; ff_hot 1.31 uA at 4 MHz ring, 1.89 uA at 14 MHz ring (over the budget,
* which is set at tt; listed in design-notes).
* Junctions: ad = as = W*0.29, pd = ps = 2*(W + 0.29), single finger, um.

* Equal units in parallel (all four terminals shared) are written as one instance with mult=N m=N: m=N
* makes N copies of the kit's device (the currents and capacitances of N instances), and mult=N scales
* the kit's mismatch draw by 1/sqrt(N) (models_fet.spice: the delvto mismatch term is over
* sqrt(l*w*mult)), the spread of the sum of N independent units. A group is one draw, so the units inside
* it are not matched to each other, which nothing here needs; groups are matched to each other by their
* own draws. Written so, a whole-clock transient takes about half the time (doc/design-notes.md, numerics).
.subckt schmitt RING VBP VBN CK VDD VSS
* --- bias of its own: a PMOS copy of 2 units from VBP (IRING/4 a unit, as the ring's heads' unit) into an
* NMOS diode of 2 units, so vbns sits at VBN's current density and the tails below carry what they would on
* VBN. Two units, not one: vbns' gm against its 18 tail units' kicks (one unit: restart 0.4559 against
* 0.4585 at ff_hot). Its mismatch moves A's trip only by a few mV (A's switch pairs, tens of mV, set it)
* and never the period, which the ring sets.
XMPB vbns VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2
XMNB vbns vbns VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=2 m=2
* --- VBP's speed: 2 NMOS units from VBN (IRING/2) into 2 PMOS diode units on VBP, beside the ring's one:
* VBP's gm three times, for the replica's 24 head units that this block hangs on it. IREF late, worst
* period error from 5 us after IREF arrives against the settled frequency (probe runs, ring extracted):
* tt 1.3% with these (22% with the ring's diode alone, judged on the window's own end); ff_hot 6.2% with
* these, 2.9% with four more, where vtoi's mirror gate is what is left (CI run of 1b1c44d: 1.36 /
* 1.91 / 4.96% at tt / ss_cold / ff_hot; design notes, IREF late)
XMNP VBP VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=2 m=2
XMPP VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2
* --- A: replica of a ring stage four times over, so its trip is the ring's with half the
* mismatch spread of one stage (design review R8): at ff_hot, at the lowest tuned IRING (25.5 nA), the
* ring swings only 1.56 to 1.85 V and A's PMOS switch sees about 40 mV of VSG at RING's top. With one
* stage's devices (6 heads, one switch pair, 2 tails) a mismatch draw put A's trip above RING's top in
* 5 of 30 samples (A stuck high, CK stopped); four stages' worth (each unit its own device) left 1 of 30
* (lowend bench, ff_hot, 30 samples; design-notes, Schmitt). Its price: A's tail carries 2 IRING (the
* clock's idd at 4 MHz, tt: 6.96 uA against 6.01 with the one-stage replica, signoff runs), and four
* switch pairs load RING. A 4-unit tail on one stage's switch (the trip moved, not averaged) stopped CK
* on the nominal circuit at ff_hot.
* head: 24 PMOS units (W=2 L=8 each, as the ring's heads)
XMH sp VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=24 m=24
* switches: 4 minimum pairs, as the ring's; RING's load 4 fF of gate against its 18 fF MIM
XMPI A RING sp VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4
XMNI A RING sn VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4
* tail: 8 NMOS units (W=1 L=8 each, as the ring's tails)
XMT sn vbns VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=8 m=8
* --- hysteresis: 2 tail units (a quarter of A's tail, as the first circuit's half unit against 2),
* switched in by B (two minimum switches). 50% more tail put the lower trip under the ring's first
* swings after EN at ff_hot, so CK waited 0.7 us for the ring's swing to grow (startup, ff_hot, first
* circuit: first edge 1.15 us)
XMNF sn B snf VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2
XMTC snf vbns VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=2 m=2
* --- B: PMOS switch against an 8-unit tail, as A's (design review R8): at ff_hot, at
* the lowest tuned IRING (25.5 nA), the ring swings only 1.61 to 1.86 V and A is high for a short part of
* each period; with a 2-unit tail B fell only to 0.86 V in that time, C never switched and CK stopped in
* 14 of 30 mismatch samples (lowend bench). B's node carries about 8 fF against a ring node's 20 fF and
* must travel 1 V against the ring's 0.25 V, so its tail is 8 units (4x a ring stage's): B then falls to
* 0.04 V there.
* L = 1 on the PMOS: at L = 0.15 its leakage at
* |Vgs| = 70 mV, ff_hot, matched the 80 nA tail and held B at 0.96 V (design-notes, Schmitt)
XMP2 B A VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN2 B A sb VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT2 sb vbns VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=8 m=8
* --- C: current-limited inverter, L = 0.5 (taper's long-L stage)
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
CWSN sn VSS 2f ; wire estimate
CWSNF snf VSS 2f ; wire estimate
CWSB sb VSS 2f ; wire estimate
CWBN vbns VSS 2f ; wire estimate
.ends schmitt
