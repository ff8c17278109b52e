# loutick — design review table

Each finding of the design reviews (R1 to R22), with the test or run that covers it and its result.
Figures are schematic for bias, vtoi, schmitt and div2 and extracted for the ring wherever the run is a
whole-clock `signoff run` or `signoff sim` (the ring is drawn and signoff/loutick.toml gives it its
layout key); block decks (`bash benches/blocks/run.sh DECK CORNER`) and design scripts are schematic.
"CI" is the whole `signoff run` of both configurations (README, results).

| finding | covered by | result |
|---|---|---|
| R1 trim rule chose the fastest code | tests/test_trim.py (known answers: all-zero f(0.5 V), a code that only the margin rejects, no code that works, both orders); every command bench prints its code | tests pass; codes chosen (CI): see README |
| R2 nothing rejected the supply | the ring's technique (ip/ring.spice header); benches/blocks/ring_alone.sp; supply_pushing at every corner | ring alone 1.71 to 1.89 V at 120 / 300 nA: tt 0.6 / 1.6%, ff_hot about 1%, ss_cold 9.8% (300 nA; over the plan's 6% ring share, listed); whole clock: see README (supply_pushing) |
| R3 Schmitt crowbar and slow CK | starved replica input, current-limited taper (ip/schmitt.spice, unchanged); idd row | idd at 4 MHz, tt: see README |
| R4 EN gated the bias | bias and vtoi have no EN pin; startup rows with EN low 10 us before the step | see README (startup_edge, startup_settle) |
| R5 a start-up that never came would pass | loutick/measure.py: no full-swing edge prints the window's length, too few edges 100%; tests/test_measure.py | tests pass |
| R6 EN runt, stalled ring below V0 | EN latch open only while master and slave read 0 (ip/div2.spice); IFLOOR; enfall rows; lowend rows; `make vctrl0` | see R12, R8 and README |
| R7 vtoi slope not set by R alone | R from vtoi_dc.sp's simulated slope; kvco rows and the margin rows | see README (kvco_min, kvco_max, margin_kvco_max) |
| R8 a mismatch draw stopped CK at ff_hot, low end | Schmitt: B's tail 8 units, replica A four ring stages wide (ip/schmitt.spice; design notes, Schmitt); lowend rows (benches/lowend.sp): ring, Schmitt and div2 at the lowest tuned IRING, nominal at every corner and 30 mismatch samples at ff_hot | see README (lowend_ck, lowend_clk and their mismatch rows) |
| R9 no margin at the low end, f's spread used the code span | code ladder of x1.5 steps, span x3.4 (ip/vtoi.spice); margin rows margin_f_lo, margin_f_hi, margin_kvco_max on the tune bench | see README; crossings in doc/crossings.md |
| R10 mismatch_sigma missed by design | 4-unit ring diode; vtoi in equal units; benches/blocks/sensitivity.py and doc/mismatch.md; mismatch_sigma (30 samples) | sensitivity sum 2.9% (doc/mismatch.md), over the 2.0% design budget (listed in signoff/pending); 30-sample row: see README |
| R11 range weights drift | every vtoi group a count of one unit (ip/vtoi.spice); vtoi_dc.sp at three corners | 26.997 to 26.999 for 27 units against 8 at tt, ss_cold and ff_hot, VCTRL 0.8 to 1.8 V (vtoi_dc.sp) |
| R12 EN-fall rows could not fail | benches/enfall.sp: div2 alone, EN's fall swept in 0.1 ns steps across the CK fall that closes the EN latch (31 copies); rows enfall_pulse, enfall_quiet | see README |
| R13 no clock for microseconds after power-up with EN high | start-up pull (ip/ring.spice XCSU, XMSD, XMKN, XMKP; ip/vtoi.spice XMKV); rows pwrup_edge, pwrup_settle (startup bench: VDD ramping 0 to the corner's supply in 10 us, IREF with it, EN tied high, trimmed 1 MHz point) | see README; before the pull: first edge 15 us at tt (design notes, start-up) |
| R14 VCTRL at VDD on code 11 stopped the clock | clamp of I1 (ip/vtoi.spice XML*); benches/modes_rails.sp, four codes at VCTRL = VDD, rows rails_* | see README |
| R15 first high pulse after a restart short | VBN decoupled by 3.1 pF of NMOS gate (ip/vtoi.spice XMDN*; design notes, restart); benches/modes_restart.sp (from rest, then EN low for 20 ns, 200 ns and 2 us); row restart_pulse | see README |
| R16 ripple moves the period more than static pushing | timing MIMs returned to VDD (ip/ring.spice, layout/ring.py; design notes, supply ripple); benches/modes_ripple.sp (30 mV of 0.62 MHz on VDD against +-30 mV static); row ripple_ratio | see README |
| R17 the 10% margins and the trim's guard | trim's first rule at 4.4 / 0.9 MHz (loutick/trim.py, tests/test_trim.py); margin rows; margin_v0 (0.42 to 0.64 V) | see README |
| R18 CI over 30 minutes | faults aimed at tt-only rows (vtoi_clamp_gate on function_typ); lowend's mismatch samples at ff_hot only; VCTRL 0 V outside CI (`make vctrl0`) | CI wall time: see README |
| R19 the layout fault's first example could not be caught | layout fault: a timing MIM drawn at the wrong size (tests/faults/layout_mim_size.patch), caught by lvs; ring rows one per corner (signoff/ring.toml) | signoff run signoff/ring.toml: faults passed (caught) |
| R20 circuit fault 2 could not be caught by model_agreement | a project row on a model figure from the block fits | not built: the model is not built (signoff/pending) |
| R21 a stopped clock passes range_low | lowend rows require CK and CLKOUT to toggle at full swing | see R8 |
| R22 the phase-noise estimate would leave out IRING's noise | the pnoise bench must include vtoi's and bias's noise into IRING | not built: the pnoise bench is not built (signoff/pending) |
