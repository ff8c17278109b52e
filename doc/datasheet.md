# loutick — datasheet

loutick is a microwatt voltage-controlled clock IP on SKY130 (sky130A, transistor level): 1 to 4 MHz at
50% duty into 100 fF from under 9 uA, for clocking a DC-DC converter in light-load mode. VCTRL sets the
frequency, a 2-bit RANGE code trims the range to the part's corner, EN starts the clock at once and stops
it only after a whole last high pulse.

**Status: not released.** Rows still open (listed in signoff/pending and in the table below): power-up
and brown-out pulses (a supply that rises in 10 us or 1 us, or a dip to 0.4 V, gives CLKOUT pulses far
shorter than the settled clock's for microseconds: pwrup_pulse, pwrup_fast_pulse, brownout_pulse, and
brownout_edge at ss_cold), IREF arriving late, and the ripple ratio (its absolute bound, ripple_spread, is
met); the phase-noise estimate misses its stretch goal. This page describes the third circuit: the
VDD-referred ring (drawn), the Schmitt planned for it, vtoi with its limit off inside the tuning range.

Every figure here names the run that made it and its view: **model** (loutick's Python model),
**schematic** (transistors of ip/*.spice with junction areas and wire estimates) or **extracted** (the
drawn ring, layout/ring.py, with Magic's capacitance extraction). In every whole-clock figure the ring is
extracted and bias, vtoi, schmitt and div2 are schematic.

Contents: pinout, block diagram, operating conditions, electrical characteristics, typical curves, driving
VCTRL, RANGE and EN (modes and their guarantees), model, phase noise, layout, regenerating this page.

## Pinout

The ports of `loutick` (ip/loutick.spice), in its port order:

| pin | direction | level | function |
|---|---|---|---|
| VDD | supply | 1.71 to 1.89 V | the one supply |
| VSS | supply | 0 V | ground; the only substrate tie |
| VCTRL | input, analog | 0.5 to 1.1 V tuned; 0 to VDD allowed | frequency control. A MOS gate only (no DC current), so a loop filter can drive it directly |
| RANGE1 | input, CMOS | 0 / VDD | range code, most significant bit |
| RANGE0 | input, CMOS | 0 / VDD | range code, least significant bit; 00 is the slowest range |
| EN | input, CMOS | 0 / VDD | enable: rise starts the clock at once; fall stops it after a whole high pulse |
| IREF | input, current | 1 uA into the pin | bias reference, sunk to VSS by an NMOS diode in the bias block |
| CLKOUT | output, CMOS | 0 / VDD | the clock: f = f_ring / 2, 50% duty, drives 100 fF |

## Block diagram

```
 IREF ─► bias ──VCASP────────► vtoi ◄── VCTRL, RANGE1:0 ; SU (ring's start-up pull)
          └──IFLOOR──┐     ┌─────┘IRING
                     ▼     ▼
                     ring ──RING──► schmitt ──CK──► div2 ──► CLKOUT
                     ▲  └─VBP,VBN──┘                 │
                     └──────────── ENQ ◄─────────────┘◄── EN
```

- **bias** (ip/bias.spice): IREF into an NMOS diode; VCASP for vtoi's cascodes and its limit's reference, and a
  floor current IFLOOR into the ring, which keeps it turning with VCTRL at 0 V: about 4 nA at every corner,
  and it yields to IRING, so at the 1 MHz point it is nil. Always on.
- **vtoi** (ip/vtoi.spice): VCTRL to current through a source-degenerated NMOS follower over res_high_po,
  a PMOS mirror of 8 units scaled by RANGE to 8, 12, 18 or 27 units (steps of x1.5; an off group's current
  is steered to VSS, not cut, so a RANGE change steps the frequency), and a limit, off inside the tuning
  range, that keeps the clock running with VCTRL at VDD. Always on.
- **ring** (ip/ring.spice, drawn): three current-starved stages at twice CLKOUT's frequency; the first is a
  NAND with ENQ, which parks the ring in a known state. Each node's swing is referred to VDD at both ends
  (a head through a PMOS switch pulls it up, a tail always on pulls it down, a PMOS diode clamp from VDD
  holds its low level), so its frequency hardly follows VDD.
- **schmitt** (ip/schmitt.spice): one replica of a ring stage with hysteresis, a stage whose levels are
  current ratios, a current-limited inverter and an unstarved output: full-swing CK. Its tails sit on an
  NMOS diode of its own, fed from VBP, so their switching does not disturb the ring's VBN.
- **div2** (ip/div2.spice): master-slave toggle divider (50% duty from CK's rising edges), the EN latch and
  the CLKOUT driver.

## Operating conditions

| parameter | min | typ | max | unit | note |
|---|---|---|---|---|---|
| supply VDD | 1.71 | 1.80 | 1.89 | V | the benches feed it through 1 Ohm |
| temperature | -40 | 27 | 105 | C | |
| IREF | | 1.0 | | uA | a current into the IREF pin from a source referred to VDD; the benches put 50 MOhm beside it |
| VCTRL, tuning range | 0.5 | | 1.1 | V | 1 to 4 MHz lies inside it at every corner after the range trim; the benches drive it through 10 kOhm |
| VCTRL, allowed | 0 | | VDD | V | above 1.1 V the clock runs faster and divides by 2 (rows rails_*); at 0 V see "VCTRL" below |
| CLKOUT load | | 100 | | fF | |
| EN, RANGE1, RANGE0 | 0 | | VDD | V | CMOS levels; the benches drive them with 2 ns edges through 1 kOhm |

The corners at which every row is judged: the three of signoff/loutick.limits.toml (locked) and tt_cold,
the project's own (signoff/loutick.toml):

| corner | process | VDD | temperature | resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.80 V | 27 C | typical |
| ss_cold | ss | 1.71 V | -40 C | high |
| ff_hot | ff | 1.89 V | 105 C | low |
| tt_cold | tt | 1.80 V | -40 C | typical |

Mismatch rows use 30 fixed-seed samples (mismatch_sigma at tt, the low-end rows at ff_hot). Seven
crossings of these ranges (for example ss at 105 C, ff at -40 C, ss at -40 C with resistors and capacitors
low) were run once outside CI (`make crossings`, doc/crossings.md, tune with the ring extracted): the tune
bench met every limit and margin there, and the ring alone follows the supply by 0.35 to 0.63% (120 and
300 nA) at every crossing.

## Electrical characteristics

Generated by `python3 -m loutick.datasheet table` from a signoff run's spec/values.csv; the limits are
those of signoff/loutick.limits.toml (locked) and signoff/loutick.toml. "Trimmed code" is the RANGE code
that loutick/trim.py picks at that corner: the lowest code with f(1.1 V) >= 4.4 MHz and f(0.5 V) <= 0.9
MHz (row trim_code prints it).

<!-- BEGIN electrical characteristics: written by `python3 -m loutick.datasheet table`; do not edit by hand -->

Figures from `signoff run signoff/loutick.toml` on commit **8c3d730** (the integration's signoff run on 8c3d730, four corners, in the working tree; the run's 13 netlist and bench files match this tree). Min and max are the least and greatest over the corners the row is judged at (or over its mismatch samples), each with where it was read; typ is the tt figure. Status: signoff's verdict per row (report.json).

**Rows of the specification (locked, signoff/loutick.limits.toml)**

| row | parameter | min | typ | max | unit | limit | view | bench | status |
|---|---|---|---|---|---|---|---|---|---|
| function_typ | CLKOUT frequency at VCTRL 0.8 V, RANGE 01, untrimmed, typical corner | - | 1.397 | - | MHz | 1 to 4 | ring extracted, rest schematic | `clock` | met |
| function_swing | CLKOUT swing as a share of VDD at VCTRL 0.8 V, RANGE 01, untrimmed | 100.3 (ff_hot) | 100.4 | 100.6 (ss_cold) | % | >= 90 | ring extracted, rest schematic | `clock` | met |
| range_low | CLKOUT frequency at VCTRL 0.5 V, trimmed code | 0 (ss_cold) | 0.1426 | 0.4062 (ff_hot) | MHz | <= 1 | ring extracted, rest schematic | `tune` | met |
| range_high | CLKOUT frequency at VCTRL 1.1 V, trimmed code | 4.491 (tt) | 4.491 | 5.713 (tt_cold) | MHz | >= 4 | ring extracted, rest schematic | `tune` | met |
| trim_code | RANGE code chosen by the trim (reported, not judged) | 1 (ff_hot) | 2 | 3 (ss_cold) |  | 0 to 3 | ring extracted, rest schematic | `tune` | reported (stretch) |
| kvco_min | least tuning gain where CLKOUT lies within 1 to 4 MHz, trimmed code | 6.425 (ff_hot) | 7.17 | 9.285 (tt_cold) | MHz/V | >= 2 | ring extracted, rest schematic | `tune` | met |
| kvco_max | greatest tuning gain where CLKOUT lies within 1 to 4 MHz, trimmed code | 7.431 (ff_hot) | 8.272 | 11.54 (tt_cold) | MHz/V | <= 16 | ring extracted, rest schematic | `tune` | met |
| duty_min | least CLKOUT duty cycle over the 1 to 4 MHz range, trimmed code | 49.88 (ss_cold) | 49.94 | 49.96 (ff_hot) | % | >= 48 | ring extracted, rest schematic | `tune` | met |
| duty_max | greatest CLKOUT duty cycle over the 1 to 4 MHz range, trimmed code | 49.95 (ss_cold) | 49.97 | 49.99 (ff_hot) | % | <= 52 | ring extracted, rest schematic | `tune` | met |
| supply_pushing | frequency spread over VDD 1.71 to 1.89 V at fixed VCTRL and code near 2 MHz | 0.543 (ff_hot) | 0.636 | 0.847 (ss_cold) | % | <= 12 | ring extracted, rest schematic | `supply` | met |
| startup_edge | enable rise to the first full-swing CLKOUT edge, at 1 MHz, trimmed code | 0.813 (ss_cold) | 0.8575 | 0.8621 (ff_hot) | us | <= 1 | ring extracted, rest schematic | `startup` | met |
| startup_settle | worst frequency error of any CLKOUT period after 5 us from enable, at 1 MHz, trimmed code | 0.0207 (tt_cold) | 0.0292 | 0.0467 (ff_hot) | % | <= 2 | ring extracted, rest schematic | `startup` | met |
| idd | supply current at 4 MHz, reference included, trimmed code | - | 7.488 | - | uA | <= 9 | ring extracted, rest schematic | `power` | met |
| mismatch_sigma | relative sigma of the untrimmed frequency at VCTRL 0.8 V, RANGE 01, 30 fixed-seed samples | - | 0.02088 (tt, sigma/mean of 30 samples) | - |  | <= 0.03 | ring extracted, rest schematic | `clock` | met |
| model_agreement | largest error of the model's frequency against the transistors, 1 to 4 MHz, trimmed code | 0.24 (tt_cold) | 0.377 | 0.715 (ff_hot) | % | <= 3 | model | `model` | met |
| phase_noise | phase noise at 100 kHz from a 2 MHz CLKOUT, estimated from .noise densities and a simulated ISF | -88.33 (ss_cold) | -86.71 | -85.07 (ff_hot) | dBc/Hz | <= -105 | estimate (.noise x ISF), ring extracted, rest schematic | `pnoise` | reported (stretch) |

**The project's own rows (signoff/loutick.toml: EN falling, power-up, IREF late, modes, low end, margins)**

| row | parameter | min | typ | max | unit | limit | view | bench | status |
|---|---|---|---|---|---|---|---|---|---|
| enfall_pulse | shortest whole CLKOUT high pulse after EN falls, times f, EN's fall swept in 0.1 ns steps across the CK fall that closes the EN latch (div2 alone, CK 8 MHz) | 0.4986 (ss_cold) | 0.4993 | 0.4996 (ff_hot) |  | >= 0.45 | schematic (div2) | `enfall` | met |
| enfall_quiet | CLKOUT's highest level after its last high pulse, EN's fall swept across the CK fall that closes the EN latch: no runt | 0.021 (ss_cold) | 0.029 | 0.264 (ff_hot) | % | <= 10 | schematic (div2) | `enfall` | met |
| pwrup_edge | VDD ramping from 0 to the corner's supply in 10 us with EN tied to it and IREF following it: time from VDD at 1.71 V to the first full-swing CLKOUT edge, 1 MHz point, trimmed code | 0.2379 (ss_cold) | 0.2811 | 0.5698 (tt_cold) | us | <= 1 | ring extracted, rest schematic | `startup` | met |
| pwrup_settle | worst frequency error of any CLKOUT period from 5 us after VDD reaches 1.71 V, power-up with EN tied to VDD, 1 MHz point, trimmed code | 0.0548 (tt_cold) | 0.1657 | 0.2902 (ff_hot) | % | <= 2 | ring extracted, rest schematic | `startup` | met |
| pwrup_pulse | shortest CLKOUT pulse, high or low, from the first edge on, times the run's settled frequency (its last four periods): VDD from 0 to the corner's supply in 10 us, EN tied to VDD, IREF following, 1 MHz point, trimmed code | 0.1406 (tt) | 0.1406 | 0.2803 (ss_cold) |  | >= 0.45 | ring extracted, rest schematic | `startup` | **not met**; listed in signoff/pending |
| pwrup_fast_pulse | as pwrup_pulse with VDD from 0 to the corner's supply in 1 us: the start-up pull's depth must not grow with the supply's slew | 0.0179 (tt_cold) | 0.0263 | 0.0321 (ff_hot) |  | >= 0.45 | ring extracted, rest schematic | `startup` | **not met**; listed in signoff/pending |
| pwrup_fast_edge | VDD from 0 to the corner's supply in 1 us, EN tied to VDD, IREF following: time from VDD at 1.71 V to the first full-swing CLKOUT edge, 1 MHz point, trimmed code | 0.0667 (tt) | 0.0667 | 0.5271 (ff_hot) | us | <= 1 | ring extracted, rest schematic | `startup` | met |
| brownout_pulse | VDD to 0.4 V for 1 us (50 ns edges) while running, EN, RANGE and IREF following it: shortest CLKOUT pulse, high or low, from the first edge after VDD is back at 1.71 V, times the run's settled frequency; worse of two runs, the dip starting in a high and in a low CLKOUT pulse (R31) | 0.0709 (ff_hot) | 0.0815 | 0.2516 (ss_cold) |  | >= 0.45 | ring extracted, rest schematic | `startup` | **not met**; listed in signoff/pending |
| brownout_edge | the same brown-outs: time from VDD back at 1.71 V to the first full-swing CLKOUT edge, the later of the two runs | 0.4392 (ff_hot) | 0.5724 | 2.296 (ss_cold) | us | <= 1 | ring extracted, rest schematic | `startup` | **not met**; listed in signoff/pending |
| irefl_edge | VDD settled and EN high, IREF arriving 5 us late: time from IREF's arrival to the first full-swing CLKOUT edge, 1 MHz point, trimmed code | 0.5578 (ff_hot) | 1.064 | 1.506 (ss_cold) | us | <= 1 | ring extracted, rest schematic | `startup` | **not met**; listed in signoff/pending |
| irefl_settle | worst frequency error of any CLKOUT period from 5 us after IREF arrives late, VDD settled, EN high, 1 MHz point, trimmed code | 0.8057 (tt_cold) | 3.499 | 3.991 (ff_hot) | % | <= 2 | ring extracted, rest schematic | `startup` | **not met**; listed in signoff/pending |
| restart_pulse | shortest CLKOUT pulse, high or low, from the first edge after each EN rise on, times f: start, a 20 ns EN low pulse, 200 ns and 2 us rests (R15) | 0.4992 (ff_hot) | 0.4993 | 0.4996 (tt_cold) |  | >= 0.45 | ring extracted, rest schematic | `modes_restart` | met |
| rails_runs | least CLKOUT frequency over the four codes with VCTRL at VDD (R14): the clock runs (a stopped one reads 0); VCTRL above the 1.1 V top of the tuning range can only be faster than its 1 MHz bottom | 2.048 (ss_cold) | 2.861 | 3.951 (ff_hot) | MHz | >= 1 | ring extracted, rest schematic | `modes_rails` | met |
| rails_swing | least CLKOUT swing as a share of VDD over the four codes with VCTRL at VDD (R14) | 100.3 (ff_hot) | 100.5 | 100.6 (ss_cold) | % | >= 90 | ring extracted, rest schematic | `modes_rails` | met |
| rails_ratio_min | least count of CK rising edges per CLKOUT period, four codes, VCTRL at VDD: 2 for a divider by 2 (counted over whole CLKOUT periods, so one missed CK edge in 20 periods reads 1.95) | 2 (all 4) | 2 | 2 (all 4) |  | >= 1.95 | ring extracted, rest schematic | `modes_rails` | met |
| rails_ratio_max | greatest count of CK rising edges per CLKOUT period, four codes, VCTRL at VDD: 2 for a divider by 2 (a stopped CLKOUT under a running CK reads far above) | 2 (all 4) | 2 | 2 (all 4) |  | <= 2.05 | ring extracted, rest schematic | `modes_rails` | met |
| rails_divide | CK rising edges off a divide by 2 over the whole CLKOUT periods of the window, worst of the four codes with VCTRL at VDD: one edge too many or too few reads 1, however many periods | 0 (all 4) | 0 | 0 (all 4) |  | <= 0.5 | ring extracted, rest schematic | `modes_rails` | met |
| rails_fmax_ratio | CLKOUT frequency with VCTRL at VDD over that with VCTRL at 1.1 V, the top of the tuning range, worst of the four codes (R14, R26): the limit bounds the top | 1.238 (ff_hot) | 1.315 | 1.357 (ss_cold) |  | <= 2 | ring extracted, rest schematic | `modes_rails` | met |
| range_step_pulse | shortest CLKOUT pulse, high or low, from a RANGE change on (the pulse in progress included), times the faster of the two codes' settled frequencies, worst of the changes 00<->01, 01<->10, 10<->11, 00<->11 at VCTRL 0.8 V (R27, R31): 0.5 for a clean step either way | 0.4684 (ss_cold) | 0.4815 | 0.4883 (ff_hot) |  | >= 0.45 | ring extracted, rest schematic | `modes_range` | met |
| range_step_settle | worst error of any CLKOUT period that starts 2 us or more after a RANGE change, against that code's settled frequency (the last periods of the run at that code), worst of the changes | 0.9592 (tt_cold) | 1.307 | 1.541 (ff_hot) | % | <= 2 | ring extracted, rest schematic | `modes_range` | met |
| range_step_divide | CK rising edges off a divide by 2 over the whole CLKOUT periods from the first RANGE change on: a missing or extra CLKOUT pulse reads 1 or more | 0 (all 4) | 0 | 0 (all 4) |  | <= 0.5 | ring extracted, rest schematic | `modes_range` | met |
| ripple_ratio | CLKOUT period spread (max - min) under 30 mV of 0.62 MHz supply ripple over the static period change for VDD -30 mV to +30 mV (R16): 1 when the ring follows the ripple as a slow supply change | 1.405 (ss_cold) | 3.137 | 3.457 (ff_hot) |  | <= 1.5 | ring extracted, rest schematic | `modes_ripple` | **not met**; listed in signoff/pending |
| ripple_static | static CLKOUT period change for VDD -30 mV to +30 mV, the ratio's denominator (reported) | 0.1608 (ff_hot) | 0.2019 | 0.2897 (ss_cold) | % | none (reported) | ring extracted, rest schematic | `modes_ripple` | reported (stretch) |
| ripple_spread | CLKOUT period spread (max - min) under 30 mV of 0.62 MHz supply ripple, at most 1% of the period, at VCTRL 0.8 V, RANGE 01, untrimmed | 0.407 (ss_cold) | 0.6332 | 0.6332 (tt) | % | <= 1 | ring extracted, rest schematic | `modes_ripple` | met |
| lowend_ck | full-swing (10% to 90% of VDD) CK rising edges in 1 to 40 us at the lowest current at which the tune bench reads a frequency | 8 (ss_cold) | 10 | 15 (ff_hot) |  | >= 6 | ring extracted; schmitt, div2 schematic | `lowend` | met |
| lowend_clk | full-swing (10% to 90% of VDD) CLKOUT rising edges in 1 to 40 us at the lowest current at which the tune bench reads a frequency | 4 (ss_cold) | 5 | 8 (ff_hot) |  | >= 3 | ring extracted; schmitt, div2 schematic | `lowend` | met |
| lowend_ck_mismatch | full-swing CK rising edges in 1 to 40 us at the lowest tuned current, in every one of 30 mismatch samples | 14 (ff_hot sample 5) | - | 15 (ff_hot sample 1) |  | >= 6 | ring extracted; schmitt, div2 schematic | `lowend` | met |
| lowend_clk_mismatch | full-swing CLKOUT rising edges in 1 to 40 us at the lowest tuned current, in every one of 30 mismatch samples | 7 (ff_hot sample 5) | - | 8 (ff_hot sample 1) |  | >= 3 | ring extracted; schmitt, div2 schematic | `lowend` | met |
| margin_f_lo | CLKOUT frequency at VCTRL 0.5 V, trimmed code, with 10% margin under range_low's 1 MHz | 0 (ss_cold) | 0.1426 | 0.4062 (ff_hot) | MHz | <= 0.9 | ring extracted, rest schematic | `tune` | met |
| margin_f_hi | CLKOUT frequency at VCTRL 1.1 V, trimmed code, with 10% margin over range_high's 4 MHz | 4.491 (tt) | 4.491 | 5.713 (tt_cold) | MHz | >= 4.4 | ring extracted, rest schematic | `tune` | met |
| margin_kvco_max | greatest tuning gain within 1 to 4 MHz, trimmed code, with 10% margin under kvco_max's 16 MHz/V | 7.431 (ff_hot) | 8.272 | 11.54 (tt_cold) | MHz/V | <= 14.4 | ring extracted, rest schematic | `tune` | met |
| margin_v0 | intercept V0 of the line through the 1 and 4 MHz points, trimmed code: the window in which a x1.5 code step keeps both 10% margins | 0.4711 (ff_hot) | 0.5422 | 0.6055 (ss_cold) | V | 0.42 to 0.64 | ring extracted, rest schematic | `tune` | met |
| model_vtoi_slope | model: vtoi's fitted slope dI1/dVCTRL over 0.8 to 1.1 V (block .dc of the top cell, code 00), within +-5% of its nominal 0.9824 uA/V | - | 0.9824 | - | uA/V | 0.933 to 1.032 | model | `model` | met |

View "ring extracted, rest schematic": the whole clock with the drawn ring's extracted netlist (layout/ring.py, Magic's capacitance extraction; signoff/loutick.toml gives the ring its layout key) and bias, vtoi, schmitt and div2 as schematic transistors with junction areas and wire estimates. signoff's values.csv calls this view "schematic", since four of the five blocks are.

**Rows open in signoff/pending** (the project's list of rows not met or not measured, with figures, attempts and reasons, as it stands beside this table):

- `ripple_ratio`: tt 3.14, ss_cold 1.40 (met), ff_hot 3.46, tt_cold 2.48 against 1.5 on the third circuit (the integration's `signoff run signoff/loutick.toml` on 8c3d730, four corners, ring extracted, 2026-12-26): CLKOUT's period spread under 30 mV of 0.62 MHz ripple is 0.63 / 0.41 / 0.56 / 0.61% (ripple_spread, met against its 1%), while the static change for +-30 mV it is divided by is 0.20 / 0.29 / 0.16 / 0.24%: the better the ring's supply rejection, the nearer the denominator comes to the runs' own numerical spread, and no ring can meet a ratio to a change that tends to zero (design review R28, R33). Kept listed with its analysis and the second circuit's four attempts (doc/design-notes.md, supply ripple and restart); its absolute bound, ripple_spread at 1%, is met at VCTRL 0.8 V, RANGE 01; exceeds 1% at ss_cold's trimmed 2 MHz point. Second circuit: tt 6.07, ff_hot 11.81 (CI run of 1b1c44d)
- `irefl_edge`: IREF arriving 5 us late, VDD settled and EN high: first edge 1.0642 us at tt and 1.5055 us at ss_cold against 1 us; 0.5578 at ff_hot and 0.5808 at tt_cold, met (third circuit, the integration's `signoff run signoff/loutick.toml` on 8c3d730, four corners, ring extracted, 2026-12-26); second circuit 1.481 us at ss_cold (CI run of 1b1c44d). The edge depends on where in its slow period before IREF (on IREF's 50 MOhm leak) the ring is when IREF arrives. Attempts on the second circuit (doc/design-notes.md, IREF late): three sizes of an IREF-arrival kick of the start-up pull, VBP's diode three and five times as strong, the Schmitt's heads at a quarter of the gate; what is left is vtoi's mirror gate vgp_c, 43 unit gates on the 8-unit diode, a time constant of microseconds at the 1 MHz point (doc/design-notes.md, third circuit, start-up: C n Ut / I1, about 6 us at tt on code 11); the third circuit's limit waits for VCASP too (design notes, third circuit, vtoi)
- `irefl_settle`: IREF arriving 5 us late: worst period error from 5 us after its arrival, against the frequency settled 15 us after the window, 3.50% at tt, 2.66% at ss_cold, 3.99% at ff_hot against 2%; 0.81% at tt_cold, met (third circuit, the integration's `signoff run signoff/loutick.toml` on 8c3d730, four corners, ring extracted, 2026-12-26); second circuit 4.96% at ff_hot (CI run of 1b1c44d). The same attempts and cause as irefl_edge: vgp_c's time constant at the 1 MHz point
- `pwrup_pulse`: shortest CLKOUT pulse x settled f, power-up in 10 us with EN tied high: 0.1406 / 0.2803 / 0.2028 / 0.2007 at tt / ss_cold / ff_hot / tt_cold against 0.45 (the integration's `signoff run signoff/loutick.toml` on 8c3d730, four corners, ring extracted, 2026-12-26; 0.213 / 0.275 / 0.162 / 0.184 in the design runs, `signoff sim signoff/loutick.toml startup --corner C`): the clock starts at VDD 1.13 V with vtoi's mirror gate vgp_c 86 mV over its working VSG (the start-up pull holds it near VSS until VBN is up) and is still 20% fast when VDD reaches 1.71 V. Three attempts (doc/design-notes.md, third circuit, start-up and brown-out): mirror units of half the gate area 0.259, the diode as its own replica 0.118, that with VCASP pulled 0.095 (tt). With vgp_c held ideally at its working level (a scratch bound) 0.476 at tt: vgp_c alone decides, and its time constant is fixed by vtoi's mismatch share and I1 (analysis there); out of reach on this vtoi
- `pwrup_fast_pulse`: the same with VDD up in 1 us: 0.0263 / 0.0274 / 0.0321 / 0.0179 at tt / ss_cold / ff_hot / tt_cold (the integration's `signoff run signoff/loutick.toml` on 8c3d730, four corners, ring extracted, 2026-12-26); pwrup_fast_edge 0.07 to 0.53 us, met; SU, set by XCSU's C dV/dt and cleared through VBN, stays up 1 us past VDD's 1.71 V, vgp_c's VSG reaches 1.52 V and VBN 1.6 V. Attempts as pwrup_pulse: 0.019, 0.017, 0.034 (tt); bound with vgp_c held 0.471
- `brownout_pulse`: VDD to 0.4 V for 1 us while running, pulses from the first edge after VDD is back at 1.71 V, worse of the dip in a high and in a low pulse: 0.0815 / 0.2516 / 0.0709 / 0.0800 at tt / ss_cold / ff_hot / tt_cold (the integration's `signoff run signoff/loutick.toml` on 8c3d730, four corners, ring extracted, 2026-12-26). The edges couple vgp_c and VBP below VSS and back, and SU pulls them again on the rise; with no pull at all (attempt 5's circuit, where SU never rose) 0.221, 67 mV of over-drive on vgp_c from the edges alone; bound with vgp_c held 0.4996 (tt)
- `brownout_edge`: first edge after VDD is back at 1.71 V, later of the two brown-outs: 2.296 us at ss_cold against 1 us (0.572 / 0.439 / 0.662 us at tt / ff_hot / tt_cold, met for the 0.4 V, 1 us dip; the integration's `signoff run signoff/loutick.toml` on 8c3d730, four corners, ring extracted, 2026-12-26): at ss_cold the clock stands still 2.3 us after the brown-out; same cause and attempts as brownout_pulse

**Other open items in signoff/pending** (parts not built and the project's own figures not met):

- `phase_noise_goal`: stretch row phase_noise (printed, gates nothing) missed: L(100 kHz) at 2 MHz -86.71 / -88.33 / -85.07 / -87.67 dBc/Hz at tt / ss_cold / ff_hot / tt_cold against -105 (third circuit, the integration's `signoff run signoff/loutick.toml` on 8c3d730, four corners, ring extracted, 2026-12-26; pnoise bench, ring extracted; an estimate from .noise densities and a simulated ISF); second circuit -88.29 / -90.23 / -85.64 (CI run of 1b1c44d). Seven recorded attempts on the second circuit (doc/design-notes.md, phase noise): best -96.11 / -94.14 / -89.45 with the starving NMOS units source-degenerated, at the price of kvco_max 21.3 MHz/V and pwrup_settle 12.1%. Out of reach at this current: the starving devices' white noise is near 2qI whatever their size, so at a fixed f L goes as 1/I; -105 needs about 50 times the current, 31 dB from a ring oscillator's thermal bound (16kT/3P)
- `vtoi_budget`: vtoi draws 2.051 uA at the trimmed 4 MHz point at tt against the plan's 1.6 uA (`python3 -m loutick.benches budget --corner tt --ring build/extracted/ring.spice`, code 10, VCTRL 1.0404 V, third circuit): the off groups' current steered to VSS, about 0.39 uA, is the price of RANGE changes with no glitch (R27), and the limit's replica follower about 0.11 uA, on top of IRING and I1; idd 7.489 uA against 9 (16.8% spare). No attempt yet: a steered group could run at a fraction of its current while off if its nodes still sit at their working levels
- `ifloor_budget`: IFLOOR at VCTRL 0 V is 4.03 / 3.79 / 4.29 nA at tt / ss_cold / ff_hot (whole top cell .dc, third circuit, the leakage copies removed; second circuit 15.5 nA at ff_hot), against the plan's 2% of the 1 MHz point's current (55 nA or more into VBN at every corner, so about 1.1 nA); the floor yields to IRING and is nil at the 1 MHz point, and f(0.5 V) stays at 0.41 MHz or less (range_low). The clock turns on it: `python3 -m loutick.benches vctrl0 --corner C` 33.48 kHz at tt, 53.85 kHz at ff_hot (schematic ring). A smaller floor was not tried: the ring alone was shown turning at 4 nA and 15 nA, not under 4 nA
- `margin_short`: rows met with less than the 10% of their limit to spare that the design rule asks (third circuit, the integration's `signoff run signoff/loutick.toml` on 8c3d730, four corners, ring extracted, 2026-12-26): range_step_pulse 0.4684 at ss_cold against 0.45 (4%); the Schmitt's 0.793 uA against its 0.8 uA budget at the 4 MHz point at tt (`python3 -m loutick.benches budget`, 0.9%)

<!-- END electrical characteristics -->

## Typical curves

Generated by `python3 -m loutick.datasheet plots`.

<!-- BEGIN figures: written by `python3 -m loutick.datasheet plots`; do not edit by hand -->

Plots from the signoff run of 8c3d730 (the integration's signoff run on 8c3d730, four corners, in the working tree) and from `python3 -m loutick.datasheet sim`, which ran the few more whole-clock transients on that run's own netlists and model headers (transients 18; wall 241 s; ngspice CPU 286 s). View of every plot: the whole clock, ring extracted, rest schematic (the ring as the run's netlists hold it; bias, vtoi, schmitt and div2 schematic).

**Tuning curves f(VCTRL) at each corner's trimmed code.** Run: tune bench of the signoff run of 8c3d730 (spec/tune/CORNER/command.log: 13 points, 50 mV apart, at the code its trim chose).

![Tuning curves f(VCTRL) at each corner's trimmed code](ds_tuning.png)

**Frequency against supply at the 2 MHz point.** Run: supply bench of the signoff run of 8c3d730 (1.71, 1.80, 1.89 V) and 12 runs of the sim step (1.74, 1.77, 1.83, 1.86 V at each corner, same code and VCTRL; build/ds_runs/supply.csv).

![Frequency against supply at the 2 MHz point](ds_supply.png)

**Start-up: CLKOUT after EN rises, tt.** Run: startup bench of the signoff run of 8c3d730 (spec/startup/tt/startup_*_start.dat, the EN-step run at the trimmed 1 MHz point).

![Start-up: CLKOUT after EN rises, tt](ds_startup.png)

**Supply current and duty against frequency, tt.** Run: 6 runs of the sim step at tt, trimmed code, VCTRL 0.6, 0.7, 0.8, 0.9, 1, 1.1 V (build/ds_runs/power.csv); the power bench's point and the tune bench's duty at the three corners, of the signoff run of 8c3d730.

![Supply current and duty against frequency, tt](ds_duty_idd.png)

**Mismatch spread of f, 30 samples, tt.** Run: clock bench of the signoff run of 8c3d730 (spec/clock/tt_sample_N/post.log, 30 fixed-seed samples, VCTRL 0.8 V, RANGE 01, untrimmed).

![Mismatch spread of f, 30 samples, tt](ds_mismatch.png)

**Model curves:** drawn dashed from `build/ds_in/model.csv` (model).

**Phase noise:** ![phase-noise estimate](ds_pnoise.png) an estimate from .noise densities and a simulated ISF (`build/ds_in/pnoise.csv`).

<!-- END figures -->

Inputs of the two curves above: build/ds_in/model.csv is the tt, ss_cold, ff_hot and tt_cold rows of
build/model/tuning.csv from `python3 -m loutick.modelrecords --conditions tt,ss_cold,ff_hot,tt_cold`
(model, its parameters from block runs on this circuit with the ring extracted; 324 s), with the code as an
integer; build/ds_in/pnoise.csv holds the four l100k_dbchz figures of the integration's run on 8c3d730 (one
point a corner, at 100 kHz only). The plots draw the three locked corners; tt_cold's figures are in the
table.

## Driving VCTRL, RANGE and EN

### VCTRL

- VCTRL is the gate of vtoi's follower and draws no DC current: a loop filter's capacitor can hold it.
  The benches drive it through 10 kOhm.
- Within 0.5 to 1.1 V, at the trimmed code, f rises monotonically with VCTRL; the tuning gain within 1 to
  4 MHz lies between the kvco_min and kvco_max figures of the table (limits 2 and 16 MHz/V; the project's
  margin row holds 14.4 MHz/V). The curve is a line above its intercept V0 (row margin_v0, 0.42 to 0.64 V
  at every corner) and bends down toward V0: below about 0.6 V the frequency falls fast (see the tuning
  plot). At ss_cold the tune bench reads 0 MHz from 0.5 to 0.6 V on its trimmed code (range_low: "0" at
  ss_cold): fewer than two CLKOUT rises in its 8 us window, so under about 0.25 MHz. Whether the clock
  still turns there was not measured; the lowend rows show that the ring, Schmitt and divider toggle at
  the lowest current at which the tune bench reads a frequency, at every corner.
- Above 1.1 V, up to VDD, vtoi's limit holds the current (a replica of its follower injects the excess
  into its mirror once the follower's current passes about 0.62 uA, 1.2 to 1.4 times its 1.1 V value): the clock keeps running and dividing by 2 on
  every code (rows rails_runs, rails_swing, rails_ratio_min, rails_ratio_max, rails_divide, VCTRL = VDD,
  four codes).
- **VCTRL at 0 V** (an empty loop filter): with IRING nil the floor current turns the ring. `python3 -m
  loutick.benches vctrl0 --corner C` (outside CI and not a row; schematic ring, code 00, 450 us a corner,
  this circuit) read CLKOUT at 33.48 kHz at tt, 22.26 kHz at ss_cold and 53.85 kHz at ff_hot, full swing,
  50% duty (design notes, third circuit, integration). A loop that starts from an empty filter sees CLKOUT
  running, slowly; the floor (about 4 nA) is above the plan's 2% of the 1 MHz current at VCTRL 0 V only
  (signoff/pending, ifloor_budget).

### RANGE1, RANGE0

- The code scales vtoi's output current by 8/8, 12/8, 18/8 or 27/8 (00, 01, 10, 11): steps of x1.5, a span
  of x3.4, which covers the spread of f at a fixed code from ss_cold to ff_hot.
- The part must be trimmed: the code that puts 1 to 4 MHz inside 0.5 to 1.1 V depends on the process and
  temperature (row trim_code: one code at tt, the next up at ss_cold, the next down at ff_hot). A
  frequency-locked loop with a digital trim search is planned around the IP; until then the integrator
  applies the rule of loutick/trim.py (lowest code with f(1.1 V) >= 4.4 MHz and f(0.5 V) <= 0.9 MHz).
  Apply the rule at the part's operating temperature, and again when the temperature has moved: a code
  chosen at 27 C can miss 4 MHz at 1.1 V at -40 C.
- RANGE may be changed while the clock runs: an off group's current is steered to VSS rather than cut,
  so its nodes stay at their working levels and the code step moves f with no short pulse (rows
  range_step_pulse: every pulse from the change on at least 0.45 / f of the faster code; range_step_settle:
  within 2% of the new code's f from 2 us on; range_step_divide: no missing or extra pulse; changes
  00<->01, 01<->10, 10<->11, 00<->11 at VCTRL 0.8 V).

### EN

| mode | what happens | guaranteed by (rows) | status in the run of the table |
|---|---|---|---|
| EN rises (bias settled, EN low 10 us before) | the ring leaves its parked state from the levels it runs from: the first CLKOUT edge within a microsecond, the first pulses whole | startup_edge (first full-swing edge within 1 us), startup_settle (every period within 2% from 5 us on), restart_pulse (every pulse from the first edge on at least 0.45 / f) | met at the three corners (restart_pulse has under 10% margin at ff_hot: signoff/pending, margin_short) |
| restart after a short or long rest | as above, after EN low for 20 ns, 200 ns and 2 us | restart_pulse | met |
| EN falls | taken only between CLKOUT's fall and the next CK fall: the last high pulse is whole, CLKOUT then stays low, no runt | enfall_pulse, enfall_quiet (div2 alone, schematic, CK 8 MHz from a Schmitt-like driver, EN's fall in 0.1 ns steps across the deciding CK fall); in the whole clock, restart_pulse also holds the last high pulse before each of its three EN falls | met |
| EN low | ring parked (its NAND output high), divider reset, CLKOUT low; bias and vtoi stay on, so the restart needs no bias settling | (the restart rows start from this state) | the standby current with EN low is not characterised by any row |
| power-up with EN tied to VDD | VDD from 0 to its level in 10 us or 1 us, IREF with it: a start-up pull in the ring brings VBN and VBP up | pwrup_edge (first edge within 1 us of VDD reaching 1.71 V), pwrup_settle (2% from 5 us on, against the frequency settled 15 us later), pwrup_pulse and pwrup_fast_pulse (every pulse from the first edge on at least 0.45 / f), pwrup_fast_edge | pwrup_edge and pwrup_settle met at the four corners from a discharged start; **a return after a short power-down fails pwrup_edge at ss_cold and tt_cold, and pwrup_settle at ss_cold**; pwrup_fast_edge met at the four corners; **pwrup_pulse (0.14 to 0.28) and pwrup_fast_pulse (0.018 to 0.032) not met** (signoff/pending) |
| brown-out | VDD to 0.4 V for 1 us while running, the dip in a high and in a low CLKOUT pulse | brownout_pulse (from the first edge after VDD is back at 1.71 V), brownout_edge (within 1 us) | **brownout_pulse (0.07 to 0.25) not met; brownout_edge 2.30 us at ss_cold not met**, met at tt, ff_hot, tt_cold for the 0.4 V, 1 us dip (signoff/pending) |
| IREF arriving late | VDD settled and EN high, the ring running slowly on IREF's leak, IREF arriving 5 us later | irefl_edge, irefl_settle (the startup rows' limits) | **irefl_edge not met at tt and ss_cold (1.06, 1.51 us), irefl_settle not met at tt, ss_cold, ff_hot (2.7 to 4.0%)**; met at tt_cold (signoff/pending) |
| supply ripple | 30 mV of 0.62 MHz on VDD | ripple_spread (period spread under ripple at most 1%), ripple_ratio (at most 1.5 times the static change for +-30 mV) | ripple_spread met at VCTRL 0.8 V, RANGE 01, untrimmed (0.41 to 0.63%); **ripple_ratio not met** except at ss_cold: the static change it divides by is 0.16 to 0.29% (signoff/pending) |

What the integrator should do about the open rows, from what was run (the integration's `signoff run signoff/loutick.toml` on 8c3d730 (the table's run)):

- **Power-up and brown-out.** When the supply comes up (in 10 us or in 1 us) or comes back after a dip,
  the start-up pull over-drives vtoi's mirror gate and CLKOUT runs fast for microseconds: pulses as short
  as 0.02 to 0.28 of the settled period, and after a brown-out at ss_cold no edge for 2.3 us. Hold the
  converter's use of CLKOUT (or keep EN low) for about 15 us after VDD reaches 1.71 V, and after any dip
  of VDD below the operating range: the wait applies to any return of VDD, a short power-down included;
  the startup rows (EN rising with the bias settled) are met at every corner. The cause and the attempts
  are in doc/design-notes.md (third circuit, start-up and brown-out).
- **IREF late.** Before IREF arrives the clock runs slowly on what IREF's source leaks; when it arrives
  vtoi's mirror gate settles on a time constant of microseconds at the 1 MHz point, so 5 us later the
  frequency is still 2.7 to 4.0% off and the first edge may take 1.5 us. Bring IREF up with or before VDD,
  or keep EN low until IREF has been present for about 15 us.
- **Supply ripple (ripple_ratio).** 30 mV of 0.62 MHz ripple spreads the period by 0.41 to 0.63% at VCTRL
  0.8 V, RANGE 01, untrimmed (row ripple_spread, met against 1%); the static change for +-30 mV is smaller
  still (0.16 to 0.29%), which is why the ratio misses. At the trimmed 2 MHz point at ss_cold the spread
  exceeds 1% (fails).
- **Mismatch.** The untrimmed frequency's sigma over 30 samples is 2.09% in the run of the table (row
  mismatch_sigma, at most 3%); the sum of the devices' sensitivities is 1.51% and another draw of 30 read
  1.45% (doc/mismatch.md). A part's own trim takes up its offset only in the code's x1.5 steps, inside the
  trim's 10% margins; no row runs the trimmed tuning range over mismatch samples. The low-end rows hold in
  every one of 30 mismatch samples at ff_hot.

## Model

<!-- BEGIN model: from loutick/model.py and the model bench (loutick/modelbench.py); every figure here is "model" unless it says otherwise -->
The model (loutick/model.py) is four equations, each with its parameters from block simulations that the
model bench runs at the same corner (vtoi's .dc of the top cell with EN low, per code; the ring with the
Schmitt and div2, drawn ring extracted, fed from a current source at several currents and at 1.71 and
1.89 V), never from the whole-clock figures it is compared with:

    I1(VCTRL) = G (VCTRL - V0)              vtoi's unit current, its line fitted over 0.8 to 1.1 V
    IRING     = w(code) I1(VCTRL) + IFLOOR(IRING)
                                            w = 1, 1.5, 2.25, 3.375 for codes 00 to 11 by design; IFLOOR,
                                            read in its own lead, yields to IRING: IRING is the root
    f_CK      = K(I) I [1 + s (VDD - 1.80 V)]  K(I) interpolated in ln I between the ring runs
    f         = f_CK / 2                    div2, 50% duty

Parameters per corner (the model bench in the integration's `signoff run signoff/loutick.toml` on 8c3d730 (the table's run)):

| parameter | tt | ss_cold | ff_hot | tt_cold |
|---|---|---|---|---|
| trimmed code (transistor trim) | 10 | 11 | 01 | 11 |
| V0, vtoi's intercept (V) | 0.596 | 0.646 | 0.545 | 0.635 |
| G, vtoi's slope (uA/V) | 0.982 | 0.929 | 1.044 | 1.026 |
| R = 1/G (kOhm) | 1018 | 1076 | 958 | 975 |
| IFLOOR at VCTRL 0 V (nA; it yields to IRING) | 4.00 | 3.77 | 4.17 | 3.90 |
| w(01), w(10), w(11) | 1.500, 2.250, 3.375 | 1.500, 2.250, 3.375 | 1.500, 2.250, 3.375 | 1.500, 2.250, 3.375 |
| IRING for 2 MHz at CLKOUT (nA) | 454 | 576 | 343 | 508 |
| K at that current (MHz of CK per uA) | 8.80 | 6.95 | 11.67 | 7.88 |
| small-current term, -dlnK/dlnI | 0.095 | 0.082 | 0.111 | 0.079 |
| supply term s (% of f_CK per V) | +2.36 | +3.07 | +1.89 | +2.71 |
| **err_pct**, model against the whole clock (transistors, ring extracted), 1 to 4 MHz, 5 VCTRL points | **0.377** | **0.294** | **0.715** | **0.240** |

model_agreement (at most 3% at each corner) is met at the four corners in this run. The row
model_vtoi_slope holds G at tt within +-5% of its nominal 0.982 uA/V: circuit fault 2 (tests/faults/
vtoi_string_segment.patch, one resistor segment of eight left open) raises G by about an eighth, which
the model follows and model_agreement cannot see, and that row catches it (faults check, same run).
Records too long for CI (tuning curves for every code at the corners and crossings, f against
temperature, the code search a frequency-locked loop would make) come from the model: `make
model-records` writes them under build/model/, each labelled model. The model also carries the
phase-noise estimate's figures as plain fields (model.Noise), for the loop.
<!-- END model -->

## Phase noise

<!-- BEGIN phase noise: from the pnoise bench (loutick/pnoise.py); every figure here is an estimate -->
The stretch row phase_noise (at most -105 dBc/Hz at 100 kHz from 2 MHz) reads an **estimate**: ngspice has
no periodic noise analysis, so the pnoise bench takes .noise densities at the circuit's operating points
(the parked clock's VBN and VBP, and copies of a stage's starving devices at the running ring's bias) and
an impulse sensitivity function simulated by injecting small charges into RING at 12 phases in transient.
At the trimmed code and the VCTRL for 2 MHz, ring extracted (the pnoise bench in the integration's `signoff run signoff/loutick.toml` on 8c3d730 (the table's run)):

| part of L(100 kHz), dBc/Hz | tt | ss_cold | ff_hot | tt_cold |
|---|---|---|---|---|
| **total, l100k_dbchz** | **-86.71** | **-88.33** | **-85.07** | **-87.67** |
| IRING's noise from vtoi and bias, through VBN | -95.78 | -95.57 | -95.65 | -94.85 |
| the ring's bias diodes (VBN, VBP) | -99.06 | -101.13 | -96.84 | -100.06 |
| the ring's starving devices, white, through the ISF's rms | -88.13 | -90.27 | -86.12 | -89.69 |
| the ring's starving devices, flicker, through the ISF's dc part | -96.84 | -97.59 | -97.27 | -96.78 |

The goal is missed by 16.7 to 19.9 dB (attempts on it on the second circuit, and why it is out of reach at
this current: doc/design-notes.md, phase noise); the ring's own tails dominate. Left out: the switches' own
noise, the Schmitt's and div2's noise beyond their share at VBN, supply and substrate noise, IREF's own
noise (an ideal source in the bench) and the loop filter's; cyclostationary effects are only
approximated (the bench prints what it leaves out).
<!-- END phase noise -->

## Layout

Only the ring is drawn (layout/ring.py, gdstk; `make layout` writes build/ring/ring.gds). Bias, vtoi,
schmitt and div2 are not drawn yet, so the IP's total area is not known.

![ring layout](ring_layout.png)

*The ring's layout (doc/ring_layout.png, `make ring-png`, from build/ring/ring.gds): the PMOS row (heads,
the PMOS diode at its centre, a dummy at each end) under the VDD rail at the top; the switch block in the
middle, a column for each stage with the three timing MIMs over it; the NMOS row (the diode's units at
both ends, the tails in pairs under their stages' columns) over the VSS rail at the bottom, the start-up
pulls and ENQ's NMOS left of it and the start-up MIM at the left.*

| figure | value | run |
|---|---|---|
| ring area | 2259 um2 (55.2 x 40.9 um) | `signoff run signoff/ring.toml` on the third circuit's ring (ring.area_um2), SIGNOFF PASS |
| DRC | KLayout and Magic: clean | same run |
| LVS | netgen: match against ip/ring.spice | same run |
| extracted wiring | 179 fF in all (ring.wiring_fF); 3.29, 2.92 and 4.20 fF on n1, n2 and RING | same run; per node from `signoff extract signoff/ring.toml ring` |
| ring frequency at IRING 350 nA, RING into one switch's gate (twice CLKOUT's) | 3.175 MHz tt, 2.540 MHz ss_cold, 4.109 MHz ff_hot, extracted (the ring as designed, schematic with the plan's wire estimates: 3.510, 2.783, 4.578) | same run (rows ring_f_*, met) |

The drawn ring runs 8.7 to 10.2% slower than the ring as designed (its schematic with the plan's 2 fF
wire estimates), inside the rows' 15%: each timing node carries 2.9 to 4.2 fF of drawing against a 1.8 x
1.8 um MIM, and the ring loses about 6% of f per fF on each node (doc/design-notes.md, third circuit,
layout). Every whole-clock figure above runs this drawn ring, extracted.

## Regenerating this page

After a CI run (`signoff run signoff/loutick.toml` on a clean clone writes
build/signoff/loutick/spec/values.csv), from the project's root:

    python3 -m loutick.datasheet table --values build/signoff/loutick/spec/values.csv --commit <commit of that run>

or `make datasheet-table DS_VALUES=<path to values.csv> DS_COMMIT=<commit> DS_SOURCE="CI: bash .ci/run on a
clean clone"`. With the run's whole folder at hand (build/signoff/loutick),
`make datasheet DS_RUN=<folder> DS_COMMIT=<commit> DS_SOURCE="..."` also remakes the plots:
it reads the tune, supply, startup and clock benches' logs and the startup waveform from that folder, and
runs 18 more whole-clock transients (two at a time: 6 to 8 minutes of wall time and 12 to 15 CPU-minutes
on this machine, 30 to 76 s each) on the folder's own netlists and model headers for the supply and the
current plots; two such runs gave the same figures to the last digit. Neither is part of CI.

The table's status column is signoff's verdict per row when the run's report.json lies beside its spec/
folder (as in a whole run folder); with a values.csv alone it says only whether signoff/pending lists the
row. When report.json is there, the script also compares the hashes of ip/*.spice and benches/*.sp that
signoff recorded with the files of the tree, and stops if they differ: a table or a plot is never made
from a run of another circuit.
