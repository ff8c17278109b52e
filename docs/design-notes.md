# loutick — design notes

Each design failure met while building the first circuit: what failed, its cause, its fix. Figures are
schematic unless marked, and name the run that made them. Block design decks live in benches/blocks/
(`bash benches/blocks/run.sh DECK CORNER`); whole-circuit runs are `python3 -m loutick.benches BENCH
--corner C` or `signoff sim signoff/loutick.toml BENCH --corner C`.

## ring

**IRING port left floating.** The first ring netlist named IRING as a port but tied the NMOS diode to a
separate net, so the ring ran on IFLOOR alone. Cause: a port-name slip. Fix: the diode node is the port,
renamed VBN, where IRING and IFLOOR sum (ring_alone.sp).

**Soft, small-swing oscillation and a stall.** With equal head and tail currents and long narrow
starving devices directly on the switches, the ring oscillated with a few hundred mV of swing and stopped
in a dead zone at low IRING. Cause: the stage had no gain where both starving devices left saturation.
Fix: heads three times the tails (6 PMOS units against 2 NMOS units), minimum switches between them.

**80 to 190% supply pushing without timing capacitors.** With only the switches' own capacitance on each
node, the period was set by the switches' VDD-dependent gate charge. Fix: a 3 x 3 um MIM capacitor
(about 18 fF) on each stage output. With the 3:1 head-to-tail ratio both trips sit near VDD - |Vtp|;
ring alone (ring_alone.sp) pushing 1.71 to 1.89 V, IRING 40 / 80 / 180 nA: tt 0.3 / 2.0 / 13.7%
(the last at an 8.3 MHz ring, the top of its range); ss_cold - / 9.3 / 2.8% (at 40 nA the deck's
window saw no whole period); ff_hot 0.7 / 0.5 / 0.1%. The ss_cold figure near 2 MHz is over the ring's
6% share (listed in signoff/pending); the whole clock's supply_pushing near 2 MHz is 2.0% at tt, 5.05%
at ss_cold and 1.04% at ff_hot (signoff run).

**An unstarved minimum inverter on RING drew about 1 uA.** The ring's partial swing (0.7 to 1.76 V at
tt) held a plain inverter in crowbar for most of each period. This is design review R3, confirmed in
ring_alone.sp. Fix: RING drives only the Schmitt's replica input stage.

## vtoi

**Off switches leaked about 40 nA at ff_hot.** Range switches of L = 0.15 left the off groups conducting
at 105 C (vtoi_dc.sp, ff_hot, code 00 at VCTRL 0.5 V). Fix: switches W = 1, L = 1; code 00 then gives
15.7 nA at 0.5 V, ff_hot.

## bias

**IFLOOR eight times its design value, and a model parameter failure.** The floor mirror was one step
of 1/190 by length (W=4 L=1 diode into a W=0.42 L=20 copy). It gave 3.7 nA at tt and 8.8 nA at ss_cold
(an operating point of ip/bias.spice alone), against 1 nA, because the two lengths fall in different
model bins; and at ss_cold the L=20 PMOS stopped the whole-circuit run with "Pclm is not positive"
(BSIM4 parameter check). Fix: three mirrors of equal L = 4, scaled by counting equal devices on the
PMOS side and by width on the NMOS side: 0.37 nA at tt, 0.21 at ss_cold, 0.55 at ff_hot. Width does not
scale a PMOS mirror here: a W=0.42 L=4 PMOS has |Vth| 0.90 V against 1.04 V at W=4.2 (tt), so a
1/10 width ratio gave 2/3.

## schmitt

**CK stuck at ff_hot.** The first cut (replica input stage A, then plain inverters with L = 1 PMOS)
switched at tt and ss_cold but never at ff_hot: the ring swings only 1.36 to 1.84 V there (IRING
40 nA), A followed with 1.08 to 1.88 V, and the next inverter's trip (near VDD/2) lay below A's low.
Cause: a fixed trip point after a stage whose swing tracks |Vtp|. Fix: stage B is a PMOS switch against
a 2-unit tail from VBN, so it trips near VDD - |Vtp| as the ring does; once B rises, the hysteresis
tail unit pulls A to 0.17 V (schmitt_ring.sp, ff_hot).

**B held at 0.96 V at ff_hot.** With B's PMOS at L = 0.15, its leakage at |Vgs| = 70 mV and 105 C
matched the 80 nA tail. Fix: L = 1 on B's PMOS.

**B's fall too slow with an L = 2 taper stage.** C at L = 2 loaded B with about 13 fF of gate, and B's
tail-limited fall did not finish within a ring period at ff_hot. Fix: C at L = 0.5.

**First CLKOUT edge 1.15 us after EN at ff_hot.** With a whole tail unit of hysteresis (50% more
tail), the Schmitt's lower trip lay under the ring's first swings after EN at ff_hot (RING's first
dips 1.33 to 1.42 V), so CK waited for the swing to grow (signoff run, startup_edge, ff_hot, code 00,
1 MHz). Fix: half a unit (two units in series); the same start-up deck then gave 0.85 us.

Result (schmitt_ring.sp, IRING 40 / 180 nA, half-unit hysteresis): CK 10-90% edges under 1.41 ns at all
three corners, one CK rise and one fall per ring period, Schmitt current 0.20 / 0.66 uA at tt (budget
0.8 uA at 8 MHz ring), 0.07 / 0.27 uA at ss_cold, 1.31 / 1.89 uA at ff_hot (above the tt budget; the
idd row is at tt only).

## div2

**EN latch read the slave before the pin.** With the latch gate taken from SB, ENQ fell 46 ps before
CLKOUT's 50% fall (div2_enfall.sp, tt). Fix: CB = INV(CLKOUT), so the latch opens only after the pin
has fallen.

**CLKOUT toggled on some of CK's falls at ff_hot.** With P1 = NOR(CK, P2), the master could open while
the slave's NMOS pass device still conducted; in a whole-circuit run at ff_hot (VCTRL 0.8 V, code 01,
reltol 1e-4, 2 ns step) CLKOUT fell on a CK fall. Fix: P1 = NOR(CK, P2D), P2D two inverters after P2,
the first at L = 1. This run was not repeated with a fine step before the fix, so the share of this
failure due to the numerics below is not separated.

## numerics

**Runts and missed toggles that a fine time step does not show.** With ngspice's default reltol (1e-3)
and a 2 ns maximum step, whole-circuit runs showed CLKOUT runts (a 3 ns dip at tt) and periods of one
CK period. A trace at tt showed the closed master latch flip (M1 from 1.8 to 0.1 V) within one 1.2 ns
step that began as CK started to fall, with nothing driving M1; the same run with a 0.05 ns step gave
clean division (duty 49.95 to 49.99%). A tighter chgtol made it worse; gear alone made it worse.
Fix: every whole-circuit run uses reltol 1e-4 and a 1 ns maximum step, which gave clean division at tt
(VCTRL 0.8 V), ss_cold (1.1 V) and ff_hot (0.8 and 1.1 V). Cost: about 18 s for 9 us at tt.

## mismatch (mismatch_sigma, open)

**3.27% sigma/mean at tt against 3%.** `signoff sim signoff/loutick.toml clock --corner tt` (30
samples) gave 3.27% for the first circuit (3.27% again in the whole `signoff run`). The architecture's
budget was 1.0% from vtoi and 1.0% from the ring.

Spread of VGS per geometry (benches/blocks/sigma_vgs.py, 40 instances, tt, seed 3): NMOS W=1 L=8
1.20 mV; PMOS W=2 L=8 1.57 mV; NMOS 0.42/0.15 54.6 mV; PMOS 0.42/0.15 21.4 mV; NMOS 0.84/0.3 11.7 mV;
PMOS 0.84/0.3 11.0 mV; NMOS 0.84/0.6 7.7 mV; NMOS W=2 L=4 1.19 mV (300 nA); PMOS W=5 L=8 0.82 mV (75 nA).
The minimum switches spread far more than Pelgrom scaling from the long devices would say.

Sensitivity of f to a one-sigma gate offset, whole clock at tt, VCTRL 0.8 V, RANGE 01
(benches/blocks/sensitivity.py): ring NMOS diode XMND 1.98%; each of the three PMOS stage switches
about 0.9%; each tail unit 0.36% (six units); NMOS stage switches 0.17 to 0.54%; copy and PMOS diode
0.2% each; heads and the Schmitt's input under 0.14%; vtoi follower 0.41%, each of the four diode
devices 0.32%, output devices 0.77% (5 units) and 0.95% (2 units). Summed in quadrature: ring 2.8%,
vtoi 1.4%, together 3.1%, against the 3.27% of the 30 samples. The starving devices run in weak
inversion (gm/ID near 25/V), so 1 mV on the shared diode moves every tail by about 2.5%.

Three attempts, each `signoff sim signoff/loutick.toml clock --corner tt` (30 samples), none kept:
1. NMOS starving units W=1 L=16, ring and Schmitt input switches 0.84/0.3: 3.11% (f 1.79 MHz).
2. NMOS diode, copy and tails doubled (2, 2 and 4 units, so the currents stay), PMOS stage switches
   0.84/0.3, vtoi mirror at L=16: 7.47%. With the PMOS switches larger, the minimum NMOS switches
   became the main term (2.6% and 3.7% for one sigma, sensitivity.py on that netlist).
3. As 2 with the NMOS stage switches 0.84/0.6: 3.14% (f 1.60 MHz). The diode's share did not fall as
   its area rose: one of its two devices moved f by 1.48% for 1.2 mV, as the whole diode had.
Attempt 3's first run never oscillated: the edit removed a node (xs.snh) but left its wire-load
capacitor, the operating point failed on the singular matrix, and ngspice went on from a gmin-stepping
state with VBP near VDD (heads off). Removing the capacitor gave the 3.14% above.
Two more, with the supply bench too (`python3 -m loutick.benches supply --corner tt`), also not kept:
4. Every NMOS starving unit (diode, copy, tails, the Schmitt's tails) as four W=1 L=8 in series
   (W/L 1/32), ring and Schmitt input switches PMOS 0.84/0.3 and NMOS 0.84/0.6: mismatch 1.97% (met),
   but supply pushing 25.8% at tt against 12% (2.0% before); ring alone (ring_alone.sp) 26 to 34% at
   tt. At ss_cold the whole clock gave 6.36% (`signoff sim ... supply --corner ss_cold`).
5. The stacks alone, minimum switches: mismatch 5.24%, pushing 13.2% at tt.
6. No stacks: NMOS diode, copy and tails doubled (2, 2 and 4 units), minimum switches: mismatch 3.17%,
   pushing 1.80% at tt. In weak inversion gm/ID does not fall as the current density falls, so
   doubling a device's area at the same current gains only the square root of two in its share.
So the stacked tails undid the ring's supply rejection in both tries (attempts 1 to 3 were not run on
the supply bench). The first circuit stays as it was: the gains left are area (every term in
quadrature) and the PMOS stage switches' 0.9% each.
Next: keep single-device tails, find the supply term that the stacks bring in, then try moderate
inversion again; weigh the heads' gate area, which also sets VBP's settling (by hand, not simulated:
about 3 pF of head gates on a PMOS diode of about 0.6 uS at 1 MHz, ff_hot, where settle_err_pct is
1.67% against 2%).

## measurement windows

**range_low read high at ff_hot.** With the frequency window opening 2 us after EN, f(0.5 V) at ff_hot
(code 00, about 1 MHz) read 0.989 MHz (signoff run); the frequency there still settles downward after
5 us (startup bench: 1.7% error). Fix: the low end (VCTRL under 0.7 V) is read from 5 us after EN to
13 us: 0.955 MHz (signoff run).
