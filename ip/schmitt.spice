* schmitt: restorer between the starved ring and the divider (hand-written).
*
* Ports: RING  the ring's third node (partial swing: about 0.8 to 1.76 V at tt, 0.37 to 1.70 V at
*              ss_cold, 1.36 to 1.84 V at ff_hot, IRING 40 nA; benches/blocks/schmitt_ring.sp)
*        VBP, VBN  the ring's diode gates: the input branch is a replica of a ring stage
*        CK    full-swing, non-inverting copy of RING to div2; high while the ring is parked
*
* Stages (design review R3: only the input and hysteresis branch is starved; the taper limits crowbar):
*   A   replica of a ring stage: head 6 PMOS units, tail 2 NMOS units, so it trips where the ring's own
*       stages trip at every corner, however narrow the ring's swing (ff_hot: under 0.5 V)
*   hysteresis  half a tail unit more, switched in by B while A is low (RING high): A then needs a
*       lower RING to rise again, so a slow RING edge cannot make two CK edges; it also regenerates
*       A's fall once B starts to rise
*   B   PMOS switch against a 2-unit tail from VBN: trips near VDD - |Vtp| like the ring, so it follows
*       A's narrow swing at ff_hot, where a plain inverter (trip near VDD/2) never switched
*       (design-notes, Schmitt). Its current is limited to 2 IRING while A is mid-rail and is nil
*       once A is low (the NMOS switch is off) or high (the PMOS switch is off).
*   C   current-limited inverter, L = 0.5: B's tail-limited fall is slow; the long L keeps C's crowbar
*       near 1 uA peak and its gate load on B small (0.2 um2 a device, against 0.8 at L = 2, which
*       slowed B's fall and stopped CK at ff_hot)
*   CK  unstarved output inverter, PMOS 2x for equal edges: drives div2's CK pins (about 10 fF);
*       10-90% edges under 1.41 ns at all three corners (schmitt_ring, IRING 40 and 180 nA)
*
* Current (schmitt_ring): tt 0.20 uA at 2 MHz ring, 0.66 uA at 8.3 MHz ring (budget 0.8 uA);
* ss_cold 0.07 / 0.27 uA; ff_hot 1.31 uA at 4 MHz ring, 1.89 uA at 14 MHz ring (over the budget,
* which is set at tt; listed in design-notes).
* Junctions: ad = as = W*0.29, pd = ps = 2*(W + 0.29), single finger, um.

.subckt schmitt RING VBP VBN CK VDD VSS
* --- A: replica of a ring stage. Head 6 PMOS units (W=2 L=8 each, as the ring's heads)
XMHA sp VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMHB sp VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMHC sp VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMHD sp VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMHE sp VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMHF sp VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* switches: minimum, as the ring's; RING's only load (about 1 fF beside the ring's 20 fF node)
XMPI A RING sp VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNI A RING sn VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* tail: 2 NMOS units (W=1 L=8 each, as the ring's tails)
XMTA sn VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTB sn VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* --- hysteresis: half a tail unit (two units in series), switched by B (minimum switch). A whole
* unit (50% more tail) put the lower trip under the ring's first swings after EN at ff_hot, so CK
* waited 0.7 us for the ring's swing to grow (startup, ff_hot: first edge 1.15 us; design-notes)
XMNF sn B snf VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTC snf VBN snh VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTD snh VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* --- B: PMOS switch against a 2-unit tail. L = 1 on the PMOS: at L = 0.15 its leakage at
* |Vgs| = 70 mV, ff_hot, matched the 80 nA tail and held B at 0.96 V (design-notes, Schmitt)
XMP2 B A VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN2 B A sb VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT2A sb VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT2B sb VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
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
CWSNH snh VSS 2f ; wire estimate
CWSB sb VSS 2f ; wire estimate
.ends schmitt
