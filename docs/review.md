# loutick — design review table

Each finding of the plan's design review (R1 to R7), with the test or run that covers it now and its
result, or the part that will. Figures are schematic. "signoff run" is `signoff run
signoff/loutick.toml` (spec/table.md under build/signoff/loutick); block decks are run with
`bash benches/blocks/run.sh DECK CORNER`.

| finding | covered by | result now |
|---|---|---|
| R1 trim rule chose the fastest code | tests/test_trim.py: known-answer cases with all-zero f(0.5 V), a code that only the guard band rejects, no code that works, results in both orders; every command bench prints the code it used | tests pass (pytest); codes chosen by the tune bench: tt 01, ss_cold 11, ff_hot 00 (`python3 -m loutick.benches tune --corner C`) |
| R2 nothing rejected the supply | ring's technique: heads 3x tails, so both trips sit near VDD - \|Vtp\| (ip/ring.spice); ring-alone supply sweep (benches/blocks/ring_alone.sp, docs/design-notes.md); supply_pushing row at every corner | ring alone 1.71 to 1.89 V: tt 0.3% (40 nA) and 2.0% (80 nA), ss_cold 9.3% (80 nA, over the ring's 6% share), ff_hot 0.7% (40 nA); whole clock near 2 MHz (supply_pushing, signoff run): 2.04% tt, 5.05% ss_cold, 1.04% ff_hot, against 12% |
| R3 Schmitt crowbar and slow CK | starved replica input and hysteresis only, then a current-limited taper to an unstarved output (ip/schmitt.spice); benches/blocks/schmitt_ring.sp at three corners; idd row | CK 10-90% edges under 1.4 ns at tt, ss_cold and ff_hot at IRING 40 and 180 nA; Schmitt 0.20 uA (2 MHz ring) and 0.67 uA (8.3 MHz ring) at tt; idd at 4 MHz, tt: 5.29 uA against 9 (signoff run) |
| R4 EN gated the bias | bias and vtoi have no EN pin; EN only parks the ring's NAND and resets div2 (ip/loutick.spice); startup rows with EN low for 10 us before the step | first full-swing edge 0.42 us tt, 0.47 us ss_cold, 0.83 us ff_hot (against 1 us); settling error after 5 us 0.25%, 0.03%, 1.67% (against 2%) (signoff run) |
| R5 a start-up that never came would pass | loutick/measure.py: no full-swing edge prints the window's length, too few edges a 100% error; tests/test_measure.py (flat start, no full swing, too few edges, rows fail on a flat waveform) | tests pass |
| R6 EN runt, and a stalled ring below V0 | EN latch open only while master and slave are both low, CB read from the CLKOUT pin (ip/div2.spice); floor current IFLOOR from bias; rows enfall_pulse and enfall_quiet (benches/enfall.sp, EN falling -2 to +1 ns from the CK edge that raises CLKOUT); div2 block decks (div2_enfall, div2_enpulse, div2_powerup) | enfall_pulse worst 0.4986 (ss_cold), enfall_quiet worst 0.25% of VDD (ff_hot) (signoff run); div2_enpulse.sp at tt: a 20 ns EN pulse at 16 phases, shortest high pulse x f 0.4994, divide ratio 2; IFLOOR 0.37 nA tt, 0.21 ss_cold, 0.55 ff_hot (operating point of ip/bias.spice). The modes bench (8 phases, 20 ns EN pulse, VCTRL 0 V and VDD, power-up with EN high, IREF late) is not built: listed in signoff/pending |
| R7 vtoi slope not set by R alone | R sized from the simulated dI1/dVCTRL of benches/blocks/vtoi_dc.sp (ip/vtoi.spice); tune bench's kvco_min, kvco_max and v0_v at every corner | kvco 6.24 to 8.64 MHz/V at tt, 9.36 to 11.24 at ss_cold, 6.91 to 8.49 at ff_hot (signoff run, tune); V0 0.505 V tt, 0.577 V ss_cold, 0.382 V ff_hot, the last under the plan's 0.42 V (listed in signoff/pending) |
