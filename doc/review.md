# loutick — design review table

Each finding of the design reviews (R1 to R22), with the test or run that covers it and its result.
Figures are schematic for bias, vtoi, schmitt and div2 and extracted for the ring wherever the run is a
whole-clock `signoff run` or `signoff sim` (the ring is drawn and signoff/loutick.toml gives it its
layout key); block decks (`bash benches/blocks/run.sh DECK CORNER`) and design scripts are schematic.
"CI" is the whole `signoff run` of both configurations (README, results).

| finding | covered by | result |
|---|---|---|
| R1 trim rule chose the fastest code | tests/test_trim.py (known answers: all-zero f(0.5 V), a code that only the margin rejects, no code that works, both orders); every command bench prints its code | tests pass; codes chosen (CI run of f564de7): 10 at tt, 11 at ss_cold, 01 at ff_hot |
| R2 nothing rejected the supply | the ring's technique (ip/ring.spice header); benches/blocks/ring_alone.sp; supply_pushing at every corner | ring alone 1.71 to 1.89 V at 120 / 300 nA: tt 0.6 / 1.6%, ff_hot about 1%, ss_cold 9.8% (300 nA; over the plan's 6% ring share, listed); whole clock supply_pushing 3.60 / 3.17 / 0.13% at tt / ss_cold / ff_hot (limit 12%) (CI run of f564de7); cold crossings missed (doc/crossings.md, listed) |
| R3 Schmitt crowbar and slow CK | starved replica input, current-limited taper (ip/schmitt.spice, unchanged); idd row | idd at 4 MHz, tt: 6.99 uA (limit 9) (CI run of f564de7) |
| R4 EN gated the bias | bias and vtoi have no EN pin; startup rows with EN low 10 us before the step | startup_edge 0.51 / 0.53 / 0.64 us, startup_settle 0.07 / 0.01 / 1.30% (tt / ss_cold / ff_hot) (CI run of f564de7) |
| R5 a start-up that never came would pass | loutick/measure.py: no full-swing edge prints the window's length, too few edges 100%; tests/test_measure.py | tests pass |
| R6 EN runt, stalled ring below V0 | EN latch open only while master and slave read 0 (ip/div2.spice); IFLOOR; enfall rows; lowend rows; `make vctrl0` | enfall met (R12); lowend nominal met at every corner (R8); VCTRL 0 V: doc/design-notes.md, VCTRL at 0 V |
| R7 vtoi slope not set by R alone | R from vtoi_dc.sp's simulated slope; kvco rows and the margin rows | kvco 7.01 to 10.46 MHz/V over the corners (limits 2 and 16; margin 14.4) (CI run of f564de7) |
| R8 a mismatch draw stopped CK at ff_hot, low end | Schmitt: B's tail 8 units, replica A four ring stages wide (ip/schmitt.spice; design notes, Schmitt); lowend rows (benches/lowend.sp): ring, Schmitt and div2 at the lowest tuned IRING, nominal at every corner and 30 mismatch samples at ff_hot | nominal: CK edges 12 / 6 / 26 at tt / ss_cold / ff_hot (at least 6) (CI run of f564de7); 30 samples at ff_hot, 25.5 nA: 29 toggle, sample 2 gives 3 CK edges (**missed**, listed; 53 at 54.9 nA, the lowest current at which the tune bench now reads a frequency; 14 of 30 stopped with the first circuit's Schmitt, 5 with B's tail alone) |
| R9 no margin at the low end, f's spread used the code span | code ladder of x1.5 steps, span x3.4 (ip/vtoi.spice); margin rows margin_f_lo, margin_f_hi, margin_kvco_max on the tune bench | f(0.5 V) 0 / 0 / 0.637 MHz (margin 0.9), f(1.1 V) 4.890 / 4.510 / 5.935 MHz (margin 4.4), kvco_max 10.46 (margin 14.4) (CI run of f564de7): margin rows met at the three corners and the tune bench at the seven crossings (doc/crossings.md) |
| R10 mismatch_sigma missed by design | 4-unit ring diode; vtoi in equal units; benches/blocks/sensitivity.py and doc/mismatch.md; mismatch_sigma (30 samples) | sensitivity sum 2.75% (doc/mismatch.md), over the 2.0% design budget (listed, mismatch_budget); mismatch_sigma 2.94% on its 30 samples (CI run of f564de7; met, with less than the 10% margin: margin_short), a new draw when the equal units became single instances; 3.38% on the previous draw (missed) |
| R11 range weights drift | every vtoi group a count of one unit (ip/vtoi.spice); vtoi_dc.sp at three corners | 26.997 to 26.999 for 27 units against 8 at tt, ss_cold and ff_hot, VCTRL 0.8 to 1.8 V (vtoi_dc.sp) |
| R12 EN-fall rows could not fail | benches/enfall.sp: div2 alone, EN's fall swept in 0.1 ns steps across the CK fall that closes the EN latch (31 copies); rows enfall_pulse, enfall_quiet | enfall_pulse 0.4986 to 0.4996, enfall_quiet 0.02 to 0.26% (limits 0.45 and 10%) (CI run of f564de7) |
| R13 no clock for microseconds after power-up with EN high | start-up pull (ip/ring.spice XCSU, XMSD, XMKN, XMKP; ip/vtoi.spice XMKV); rows pwrup_edge, pwrup_settle (startup bench: VDD ramping 0 to the corner's supply in 10 us, IREF with it, EN tied high, trimmed 1 MHz point; settling judged against the frequency 15 us after the window) | pwrup_edge 0.20 / - / 0.79 us; pwrup_settle 0.06 / - / 0.40% at tt / - / ff_hot (startup, `signoff sim --samples 0`, ring extracted, this circuit: VBN undecoupled, the Schmitt on its own bias); 8.04% at ff_hot while VBN was decoupled (CI run of f564de7); before the pull: first edge 15 us at tt |
| R14 VCTRL at VDD on code 11 stopped the clock | clamp of I1 (ip/vtoi.spice XML*); benches/modes_rails.sp, four codes at VCTRL = VDD, rows rails_* | rails: CLKOUT 3.66 / 2.23 / 6.22 MHz at least over the four codes, divide by exactly 2 (tt / ss_cold / ff_hot) (CI run of f564de7) |
| R15 first high pulse after a restart short | the Schmitt's 18 tail units on an NMOS diode of its own fed from VBP (ip/schmitt.spice XMPB, XMNB), so their kicks leave the ring's VBN, which needs no decoupling (design notes, restart); benches/modes_restart.sp (from rest, then EN low for 20 ns, 200 ns and 2 us); row restart_pulse | restart_pulse 0.4887 / - / 0.4558 at tt / - / ff_hot (modes_restart, `signoff sim --samples 0`, ring extracted, this circuit; limit 0.45, less than 10% to spare at ff_hot, margin_short); VBN decoupled by 4.2 pF instead: 0.468 / 0.490 / 0.4505 (CI run of f564de7); neither: 0.408 / - / 0.380 |
| R16 ripple moves the period more than static pushing | timing MIMs returned to VDD (ip/ring.spice, layout/ring.py; design notes, supply ripple); benches/modes_ripple.sp (30 mV of 0.62 MHz on VDD against +-30 mV static); row ripple_ratio | ripple_ratio 6.01 / - / 11.40 at tt / - / ff_hot (**missed**, listed; modes_ripple, `signoff sim --samples 0`, ring extracted, this circuit); spread under ripple 2.05 / - / 1.34%; 1.06 / 0.41 / 1.14% while VBN was decoupled (CI run of f564de7), 3.94% at tt before the MIMs went to VDD (schematic) |
| R17 the 10% margins and the trim's guard | trim's first rule at 4.4 / 0.9 MHz (loutick/trim.py, tests/test_trim.py); margin rows; margin_v0 (0.42 to 0.64 V) | margin_v0 0.553 / 0.614 / 0.444 V (window 0.42 to 0.64) (CI run of f564de7); margin rows met |
| R18 CI over 30 minutes | faults aimed at tt-only rows (vtoi_clamp_gate on function_typ, vtoi_string_segment on model_vtoi_slope); lowend's mismatch samples at ff_hot only; VCTRL 0 V outside CI (`make vctrl0`); each command bench trims for itself, simulating f(0.5 V) only where it can change the code; equal parallel units as single instances (mult, m) | CI run of f564de7: 1642 s (27.4 min) on a clean clone, 1500 s (25.0 min) on 281225f, against 30 minutes (the 20 aimed at is not reached: README, CI) |
| R19 the layout fault's first example could not be caught | layout fault: a timing MIM drawn at the wrong size (tests/faults/layout_mim_size.patch), caught by lvs; ring rows one per corner (signoff/ring.toml) | signoff run signoff/ring.toml: faults passed (caught) |
| R20 circuit fault 2 could not be caught by model_agreement | a project row on a model figure from the block fits: model_vtoi_slope (the model bench's fitted vtoi slope, 0.830 to 0.917 uA/V at tt); fault vtoi_string_segment (tests/faults/: the string's last segment wired from r6, 7 of 8 segments) names it | model (`signoff sim signoff/loutick.toml model --corner tt`): slope 0.8738 uA/V, row met; in a scratch copy with the patch: 0.9625 uA/V (+10.2%), row missed, while model_agreement still reads 0.492% (met): the model refits from the patched vtoi; CI run of f564de7: faults check passed (vtoi_string_segment caught by model_vtoi_slope) |
| R21 a stopped clock passes range_low | lowend rows require CK and CLKOUT to toggle at full swing | see R8 |
| R22 the phase-noise estimate would leave out IRING's noise | pnoise bench (loutick/pnoise.py, tests/test_pnoise.py; stretch row phase_noise): a .noise of the parked clock at the trimmed code and the VCTRL for 2 MHz gives IRING's noise from vtoi and bias at VBN by device (the poly resistors checked to make noise), taken as frequency noise through df/dI from a transient with a current pushed into VBN; the ring's own devices go through an ISF from 12 charges injected into RING; the bench prints what it leaves out | L(100 kHz) at 2 MHz, ring extracted (CI run of f564de7): -87.99 / -90.56 / -85.54 dBc/Hz at tt / ss_cold / ff_hot against the -105 stretch goal (missed, listed as phase_noise_goal); IRING's part -96.1 / -95.6 / -97.3 dBc/Hz, under the ring's own tails' white noise (-89.7 / -93.8 / -86.3): included, but it does not dominate (doc/design-notes.md, phase noise) |
