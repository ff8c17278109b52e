# loutick — design review table

Each finding of the design reviews (R1 to R34), with the test or run that covers it and its result.
Figures are schematic for bias, vtoi, schmitt and div2 and extracted for the ring wherever the run is a
whole-clock `signoff run` or `signoff sim` (the ring is drawn and signoff/loutick.toml gives it its
layout key); block decks (`bash benches/blocks/run.sh DECK CORNER`) and design scripts are schematic.
"CI" is the whole `signoff run` of both configurations (README, results).

| finding | covered by | result |
|---|---|---|
| R1 trim rule chose the fastest code | tests/test_trim.py (known answers: all-zero f(0.5 V), a code that only the margin rejects, no code that works, both orders); every command bench prints its code | tests pass; codes chosen (CI run of 1b1c44d): 10 at tt, 11 at ss_cold, 01 at ff_hot |
| R2 nothing rejected the supply | the ring's technique (ip/ring.spice header); benches/blocks/ring_alone.sp; supply_pushing at every corner | ring alone 1.71 to 1.89 V at 300 nA: tt 2.39%, ff_hot 0.35%, ss_cold 9.75% (over the plan's 6% ring share, listed; doc/design-notes.md, ring, supply pushing when cold: eight attempts); whole clock supply_pushing 3.55 / 3.39 / 0.30% at tt / ss_cold / ff_hot (limit 12%) (CI run of 1b1c44d); cold crossings missed (doc/crossings.md, listed) |
| R3 Schmitt crowbar and slow CK | starved replica input, current-limited taper (ip/schmitt.spice); idd row; `make budgets` (each block's current at 4 MHz) | idd at 4 MHz, tt: 7.88 uA (limit 9) (CI run of 1b1c44d); the Schmitt alone 2.08 uA against its 0.8 uA budget (`make budgets`, listed as schmitt_budget) |
| R4 EN gated the bias | bias and vtoi have no EN pin; startup rows with EN low 10 us before the step | startup_edge 0.48 / 0.51 / 0.62 us, startup_settle 0.05 / 0.00 / 0.39% (tt / ss_cold / ff_hot; settling against the frequency 15 us after the window) (CI run of 1b1c44d) |
| R5 a start-up that never came would pass | loutick/measure.py: no full-swing edge prints the window's length, too few edges 100%; tests/test_measure.py | tests pass |
| R6 EN runt, stalled ring below V0 | EN latch open only while master and slave read 0 (ip/div2.spice); IFLOOR; enfall rows; lowend rows; `make vctrl0` | enfall met (R12); lowend nominal met at every corner (R8); VCTRL 0 V (`make vctrl0`, outside CI, schematic ring): CLKOUT 33.48 / 14.94 / 279.5 kHz at tt / ss_cold / ff_hot on a floor that copies the switches' leakage and yields to IRING (doc/design-notes.md, VCTRL at 0 V; its 15.5 nA at ff_hot at VCTRL 0 V is listed as ifloor_budget) |
| R7 vtoi slope not set by R alone | R from vtoi_dc.sp's simulated slope; kvco rows and the margin rows | kvco 6.95 to 10.37 MHz/V over the corners (limits 2 and 16; margin 14.4) (CI run of 1b1c44d) |
| R8 a mismatch draw stopped CK at ff_hot, low end | Schmitt: B's tail 8 units, replica A four ring stages wide (ip/schmitt.spice; design notes, Schmitt); lowend rows (benches/lowend.sp): ring, Schmitt and div2 at the lowest tuned IRING, nominal at every corner and 30 mismatch samples at ff_hot | nominal: CK edges 11 / 7 / 26 at tt / ss_cold / ff_hot (at least 6) (CI run of 1b1c44d); 30 samples at ff_hot, 25.5 nA: 29 toggle, sample 2 gives no CK edge (**missed**, listed; 53 CK edges at 54.9 nA on the circuit before the Schmitt's own bias, the lowest current at which the tune bench reads a frequency; 14 of 30 stopped with the first circuit's Schmitt, 5 with B's tail alone) |
| R9 no margin at the low end, f's spread used the code span | code ladder of x1.5 steps, span x3.4 (ip/vtoi.spice); margin rows margin_f_lo, margin_f_hi, margin_kvco_max on the tune bench | f(0.5 V) 0 / 0 / 0.646 MHz (margin 0.9), f(1.1 V) 4.884 / 4.532 / 5.901 MHz (margin 4.4), kvco_max 10.37 (margin 14.4) (CI run of 1b1c44d): margin rows met at the three corners; the tune bench at the seven crossings on an earlier circuit (doc/crossings.md) |
| R10 mismatch_sigma missed by design | 4-unit ring diode; vtoi in equal units; benches/blocks/sensitivity.py and doc/mismatch.md; mismatch_sigma (30 samples) | sensitivity sum 2.75% (doc/mismatch.md), over the 2.0% design budget (listed, mismatch_budget); mismatch_sigma 2.68% on its 30 samples (CI run of 1b1c44d), met with 10.8% to spare; four draws of this circuit (each netlist change draws anew) read 3.38, 2.94, 3.59 and 2.68%, mean 3.15% |
| R11 range weights drift | every vtoi group a count of one unit (ip/vtoi.spice); vtoi_dc.sp at three corners | 26.997 to 26.999 for 27 units against 8 at tt, ss_cold and ff_hot, VCTRL 0.8 to 1.8 V (vtoi_dc.sp) |
| R12 EN-fall rows could not fail | benches/enfall.sp: div2 alone, EN's fall swept in 0.1 ns steps across the CK fall that closes the EN latch (31 copies); rows enfall_pulse, enfall_quiet | enfall_pulse 0.4986 to 0.4996, enfall_quiet 0.02 to 0.26% (limits 0.45 and 10%) (CI run of 1b1c44d) |
| R13 no clock for microseconds after power-up with EN high | start-up pull (ip/ring.spice XCSU, XMSD, XMKN, XMKP; ip/vtoi.spice XMKV); rows pwrup_edge, pwrup_settle (startup bench: VDD ramping 0 to the corner's supply in 10 us, IREF with it, EN tied high, trimmed 1 MHz point; settling judged against the frequency 15 us after the window) | pwrup_edge 0.12 / 0.50 / 0.08 us; pwrup_settle 0.04 / 0.07 / 0.31% at tt / ss_cold / ff_hot (CI run of 1b1c44d); 8.04% at ff_hot while VBN was decoupled (CI run of f564de7); before the pull: first edge 15 us at tt |
| R14 VCTRL at VDD on code 11 stopped the clock | limit of I1 (ip/vtoi.spice XMLF*, XRL*, XMLS, XMLD, XMLI: a replica that injects above the knee; the second circuit's clamp XML is gone, R26); benches/modes_rails.sp, four codes at VCTRL = VDD, rows rails_* | rails: CLKOUT 3.66 / 2.24 / 6.17 MHz at least over the four codes, divide by exactly 2 (tt / ss_cold / ff_hot) (CI run of 1b1c44d) |
| R15 first high pulse after a restart short | the Schmitt's 18 tail units on an NMOS diode of its own fed from VBP (ip/schmitt.spice XMPB, XMNB), so their kicks leave the ring's VBN, which needs no decoupling (design notes, restart); benches/modes_restart.sp (from rest, then EN low for 20 ns, 200 ns and 2 us); row restart_pulse | restart_pulse 0.4876 / 0.4981 / 0.4544 at tt / ss_cold / ff_hot (CI run of 1b1c44d) (limit 0.45; less than 10% to spare at ff_hot, margin_short); VBN decoupled by 4.2 pF instead: 0.468 / 0.490 / 0.4505 (CI run of f564de7); neither: 0.408 / - / 0.380 |
| R16 ripple moves the period more than static pushing | timing MIMs returned to VDD (ip/ring.spice, layout/ring.py; design notes, supply ripple); benches/modes_ripple.sp (30 mV of 0.62 MHz on VDD against +-30 mV static); row ripple_ratio | ripple_ratio 6.07 / 0.54 / 11.81 (**missed** at tt and ff_hot, listed); spread under ripple 2.06 / 0.93 / 1.38% (CI run of 1b1c44d); 1.06 / 0.41 / 1.14% while VBN was decoupled (CI run of f564de7), 3.94% at tt before the MIMs went to VDD (schematic) |
| R17 the 10% margins and the trim's guard | trim's first rule at 4.4 / 0.9 MHz (loutick/trim.py, tests/test_trim.py); margin rows; margin_v0 (0.42 to 0.64 V) | margin_v0 0.553 / 0.615 / 0.445 V (window 0.42 to 0.64) (CI run of 1b1c44d); margin rows met |
| R18 CI over 30 minutes | faults aimed at tt-only rows (vtoi_limit_gate, the second circuit's vtoi_clamp_gate, on function_typ, vtoi_string_segment on model_vtoi_slope); lowend's mismatch samples at ff_hot only; VCTRL 0 V outside CI (`make vctrl0`); each command bench trims for itself, simulating f(0.5 V) only where it can change the code; equal parallel units as single instances (mult, m) | CI run of 8b9c5f1: 1614 s (26.9 min) on a clean clone with nothing else running, 1b1c44d 1615 s, f040c49 1787 s (beside other runs), against 30 minutes (the 20 aimed at is not reached: README, CI); f564de7 1642 s, 281225f 1500 s |
| R19 the layout fault's first example could not be caught | layout fault: a timing MIM drawn at the wrong size (tests/faults/layout_mim_size.patch), caught by lvs; ring rows one per corner (signoff/ring.toml) | signoff run signoff/ring.toml: faults passed (caught) |
| R20 circuit fault 2 could not be caught by model_agreement | a project row on a model figure from the block fits: model_vtoi_slope (the model bench's fitted vtoi slope, 0.830 to 0.917 uA/V at tt); fault vtoi_string_segment (tests/faults/: the string's last segment wired from r6, 7 of 8 segments) names it | model (`signoff sim signoff/loutick.toml model --corner tt`): slope 0.8738 uA/V, row met; with the patch 0.9625 uA/V (+10.2%), row missed, while model_agreement still reads about 0.5% (met): the model refits from the patched vtoi; (CI run of 1b1c44d): faults check passed (vtoi_string_segment caught by model_vtoi_slope) |
| R21 a stopped clock passes range_low | lowend rows require CK and CLKOUT to toggle at full swing | see R8 |
| R22 the phase-noise estimate would leave out IRING's noise | pnoise bench (loutick/pnoise.py, tests/test_pnoise.py; stretch row phase_noise): a .noise of the parked clock at the trimmed code and the VCTRL for 2 MHz gives IRING's noise from vtoi and bias at VBN by device (the poly resistors checked to make noise), taken as frequency noise through df/dI from a transient with a current pushed into VBN; the ring's own devices go through an ISF from 12 charges injected into RING; the bench prints what it leaves out | L(100 kHz) at 2 MHz, ring extracted (CI run of 1b1c44d): -88.29 / -90.23 / -85.64 dBc/Hz at tt / ss_cold / ff_hot against the -105 stretch goal (missed, listed as phase_noise_goal, with its attempts and why it is out of reach at this current); IRING's part -95.1 / -95.0 / -94.2 dBc/Hz, under the ring's own tails' white noise (-90.7 / -93.8 / -87.3): included, but it does not dominate (doc/design-notes.md, phase noise) |
| R23 the ring's trip on a minimum switch's threshold; devices switching against VSS bring VDD back in when cold | the third circuit's stage (ip/ring.spice): head on VBP, PMOS switch W=1 L=0.5, tail always on, PMOS diode clamp from VDD, MIMs to VDD, NMOS units W=0.5 L=20; benches/blocks/ring_alone.sp at ten conditions; supply_pushing at four corners (tt_cold added); the crossings; doc/mismatch.md | ring alone 0.33 to 0.61% over 1.71 to 1.89 V at 120 and 300 nA at all ten conditions of loutick/corners.py (schematic; doc/design-notes.md, third circuit, ring); whole clock supply_pushing 0.636 / 0.847 / 0.543 / 0.824% at tt / ss_cold / ff_hot / tt_cold (integration run: `signoff run signoff/loutick.toml` on b69309e, four corners, ring extracted, 2026-12-26); sensitivity sum 1.51% (ring 1.09%), mismatch_sigma 2.088% on its 30 samples (integration run: `signoff run signoff/loutick.toml` on b69309e, four corners, ring extracted, 2026-12-26; 1.449% on the first integration's draw); f per IRING x1.65 from ss_cold to ff_hot (ring alone, 300 nA) |
| R24 the start-up pull over-drives the bias on a fast supply or a brown-out | startup bench: power-up in 1 us and two brown-outs (the dip in a high and in a low CLKOUT pulse) beside the 10 us power-up; rows pwrup_pulse, pwrup_fast_pulse, pwrup_fast_edge, brownout_pulse, brownout_edge (tests/test_modes.py: clean clock 0.5, a burst, worst of high and low and of the two runs in both orders, bad input) | pulse rows missed at every corner: pwrup_pulse 0.213 / 0.275 / 0.162, pwrup_fast_pulse 0.019 / 0.028 / 0.025, brownout_pulse 0.063 / 0.137 / 0.052 at tt / ss_cold / ff_hot; brownout_edge 2.38 us at ss_cold; pwrup_fast_edge met (0.07 to 0.49 us) (`signoff sim signoff/loutick.toml startup --corner C`, this circuit); three attempts and the analysis in doc/design-notes.md (third circuit, start-up and brown-out): vtoi's mirror gate decides (met at tt with it held ideally), listed |
| R25 the Schmitt's four-wide replica at 2.3 uA | one replica stage at half the ring's current, B by a current ratio (a RING-low detector's mirror), C and an unstarved output (ip/schmitt.spice); `python3 -m loutick.benches budget`; lowend rows | the Schmitt 0.793 uA at the 4 MHz point at tt against 0.8 (second circuit 2.08; 0.9% spare, listed under margin_short); idd 7.488 uA at tt (integration run: `signoff run signoff/loutick.toml` on b69309e, four corners, ring extracted, 2026-12-26; second circuit 7.88); lowend met nominal at four corners and in all 30 samples at ff_hot (least 14 CK and 7 CLKOUT edges) |
| R26 vtoi's clamp a resistor inside the tuning range | the clamp under the string replaced by the replica limit (ip/vtoi.spice; design notes, third circuit, vtoi); benches/blocks/vtoi_limit.sp; modes_rails' 1.1 V runs, row rails_fmax_ratio | IRING at code 11, 1.1 V within 0.01% of the limit held off at tt, ss_cold, ff_hot (vtoi_limit.sp, schematic, 8 x 88 um string); rails_fmax_ratio 1.315 / 1.357 / 1.238 / 1.324 at tt / ss_cold / ff_hot / tt_cold, limit 2; every code runs and divides by 2 with VCTRL at VDD (integration run: `signoff run signoff/loutick.toml` on b69309e, four corners, ring extracted, 2026-12-26) |
| R27 RANGE changes make a fast first period | off groups steered to VSS, not cut (ip/vtoi.spice XMS1D..XMS3D); benches/modes_range.sp, rows range_step_pulse, range_step_settle, range_step_divide | range_step_pulse 0.4815 / 0.4684 / 0.4883 / 0.4753, range_step_settle 1.31 / 1.15 / 1.54 / 0.96%, no missing or extra pulse, at tt / ss_cold / ff_hot / tt_cold (integration run: `signoff run signoff/loutick.toml` on b69309e, four corners, ring extracted, 2026-12-26); on the second circuit's ring 00 -> 11 read 0.399 at tt (its VBP); the steered current costs about 0.39 uA (vtoi_budget, listed) |
| R28 rows whose verdict was not the design's | mismatch designed to the sensitivity sum (1.51% against 2.0%); ripple_spread with a limit of its own (1%) beside ripple_ratio; README's prose and the datasheet's status from the table's run | mismatch_sigma 2.088% (integration run: `signoff run signoff/loutick.toml` on b69309e, four corners, ring extracted, 2026-12-26); ripple_spread 0.63 / 0.41 / 0.56 / 0.61%, met; ripple_ratio 3.14 / 1.40 / 3.46 / 2.48 (listed with its analysis: its denominator, 0.16 to 0.29%, tends to zero) |
| R29 the model's records stop at a crossing | traced to the reading: two ring runs 0.08% apart in current (the pilot and a main run); modelbench.distinct_currents keeps the one with more periods (tests/test_model.py) | `make model-records` ran all ten conditions in 455 s (second circuit, extracted ring; doc/design-notes.md, model) |
| R30 a pull that may never pass the working levels cannot start in 1 us | see R24: the startup bench's power-up and brown-out rows, five circuit attempts and a bound with vtoi's mirror gate held at its level (doc/design-notes.md, third circuit, start-up and brown-out) | open with R24 (signoff/pending) |
| R31 two new pulse rows would fail a correct circuit | range_step_pulse judged against the faster of the two codes' frequencies (loutick/measure.py; tests/test_range.py: clean steps up and down both read 0.5, a short pulse fails, both orders, garbled input raises) | tests pass; range_step_pulse 0.468 at least on the third circuit; brownout_pulse not yet built (R24) |
| R32 a one-stage replica of the VDD-referred stage did not fit 0.8 uA as planned | the Schmitt planned for a VDD-referred input: replica at half current, B pulled down only while RING is low, nothing on at A's low level, static and parked current counted (doc/design-notes.md, third circuit, Schmitt) | 0.793 uA at the 4 MHz point at tt; parked 0.30 uA at 700 nA (schmitt_ring, schematic); CK edges 2.8 ns at most at every crossing (doc/crossings.md) |
| R33 the ripple rows pull against the start-up and RANGE rows | no decoupling on VBN; the third circuit's ring removes the VDD paths at their source (no device switching against VSS) | ripple_spread met at four corners with no decoupling, beside pwrup_settle and range_step_settle met (see R28, R27, R24) |
| R34 CI's time base not stated with its machine | every wall time in README and the closing notes names its cores and what else ran | integration run (four corners) 1938 s beside a crossings run and other simulations on 8 cores; CI on a clean clone: README, CI |
