# loutick — datasheet

loutick is a microwatt voltage-controlled clock IP on SKY130 (sky130A, transistor level): 1 to 4 MHz at
50% duty into 100 fF from under 9 uA, for clocking a DC-DC converter in light-load mode. VCTRL sets the
frequency, a 2-bit RANGE code trims the range to the part's corner, EN starts the clock at once and stops
it only after a whole last high pulse.

**Status: not released.** Rows of the specification are still open (listed in signoff/pending and in the
table below): the model and its agreement with the transistors, the mismatch sigma of the untrimmed
frequency, supply ripple, power-up settling at ff_hot, IREF arriving late, and one mismatch sample at the
low end at ff_hot. The phase-noise estimate (a stretch row) is not built.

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
  floor current IFLOOR into the ring, which keeps it turning with VCTRL at 0 V: about 4 nA at tt and
  ss_cold, 15 nA at ff_hot (it copies the leakage of the ring's switches), and it yields to IRING, so at
  the 1 MHz point it is nil. Always on.
- **vtoi** (ip/vtoi.spice): VCTRL to current through a source-degenerated NMOS follower over res_high_po,
  a PMOS mirror of 8 units scaled by RANGE to 8, 12, 18 or 27 units (steps of x1.5; an off group's current
  is steered to VSS, not cut, so a RANGE change steps the frequency), and a limit, off inside the tuning
  range, that keeps the clock running with VCTRL at VDD. Always on.
- **ring** (ip/ring.spice, drawn): three current-starved stages at twice CLKOUT's frequency; the first is a
  NAND with ENQ, which parks the ring in a known state. Its heads can carry three times its tails'
  current, so the trips sit near VDD - |Vtp| and the frequency hardly follows VDD.
- **schmitt** (ip/schmitt.spice): a replica of a ring stage with hysteresis, then a current-limited taper
  and an unstarved output: full-swing CK. Its tails sit on an NMOS diode of its own, fed from VBP, so
  their switching does not disturb the ring's VBN; it adds diode current to VBP for VBP's settling.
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

The three corners at which every row is judged (signoff/loutick.limits.toml, locked):

| corner | process | VDD | temperature | resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.80 V | 27 C | typical |
| ss_cold | ss | 1.71 V | -40 C | high |
| ff_hot | ff | 1.89 V | 105 C | low |

Mismatch rows use 30 fixed-seed samples (mismatch_sigma at tt, the low-end rows at ff_hot). Seven
crossings of these ranges (for example ss at 105 C, ff at -40 C, tt at -40 C) were run once outside CI on
the schematic (`make crossings`, doc/crossings.md). The tune bench met every limit and margin there. At
tt_cold and ss_cold_rclow the ring alone follows the supply by 14 to 18% (300 nA), over its share of the
budget, and the whole clock's supply_pushing there read 19.2% and 14.4% against 12% on the previous
circuit and was not rerun on this one (signoff/pending, crossing_supply_pushing): supply pushing is
guaranteed at the three corners only.

## Electrical characteristics

Generated by `python3 -m loutick.datasheet table` from a signoff run's spec/values.csv; the limits are
those of signoff/loutick.limits.toml (locked) and signoff/loutick.toml. "Trimmed code" is the RANGE code
that loutick/trim.py picks at that corner: the lowest code with f(1.1 V) >= 4.4 MHz and f(0.5 V) <= 0.9
MHz (row trim_code prints it).

<!-- BEGIN electrical characteristics: written by `python3 -m loutick.datasheet table`; do not edit by hand -->

Figures from `signoff run signoff/loutick.toml` on commit **8b9c5f1** (CI: bash .ci/run on a clean clone; the run's 12 netlist and bench files match this tree). Min and max are the least and greatest over the corners the row is judged at (or over its mismatch samples), each with where it was read; typ is the tt figure. Status: signoff's verdict per row (report.json).

**Rows of the specification (locked, signoff/loutick.limits.toml)**

| row | parameter | min | typ | max | unit | limit | view | bench | status |
|---|---|---|---|---|---|---|---|---|---|
| function_typ | CLKOUT frequency at VCTRL 0.8 V, RANGE 01, untrimmed, typical corner | - | 1.362 | - | MHz | 1 to 4 | ring extracted, rest schematic | `clock` | met |
| function_swing | CLKOUT swing as a share of VDD at VCTRL 0.8 V, RANGE 01, untrimmed | 100.3 (ff_hot) | 100.5 | 100.6 (ss_cold) | % | >= 90 | ring extracted, rest schematic | `clock` | met |
| range_low | CLKOUT frequency at VCTRL 0.5 V, trimmed code | 0 (tt) | 0 | 0.6463 (ff_hot) | MHz | <= 1 | ring extracted, rest schematic | `tune` | met |
| range_high | CLKOUT frequency at VCTRL 1.1 V, trimmed code | 4.532 (ss_cold) | 4.884 | 5.901 (ff_hot) | MHz | >= 4 | ring extracted, rest schematic | `tune` | met |
| trim_code | RANGE code chosen by the trim (reported, not judged) | 1 (ff_hot) | 2 | 3 (ss_cold) |  | 0 to 3 | ring extracted, rest schematic | `tune` | reported (stretch) |
| kvco_min | least tuning gain where CLKOUT lies within 1 to 4 MHz, trimmed code | 6.947 (tt) | 6.947 | 8.156 (ss_cold) | MHz/V | >= 2 | ring extracted, rest schematic | `tune` | met |
| kvco_max | greatest tuning gain where CLKOUT lies within 1 to 4 MHz, trimmed code | 9.416 (ff_hot) | 10.37 | 10.37 (tt) | MHz/V | <= 16 | ring extracted, rest schematic | `tune` | met |
| duty_min | least CLKOUT duty cycle over the 1 to 4 MHz range, trimmed code | 49.88 (ss_cold) | 49.93 | 49.96 (ff_hot) | % | >= 48 | ring extracted, rest schematic | `tune` | met |
| duty_max | greatest CLKOUT duty cycle over the 1 to 4 MHz range, trimmed code | 49.96 (ss_cold) | 49.99 | 49.99 (tt) | % | <= 52 | ring extracted, rest schematic | `tune` | met |
| supply_pushing | frequency spread over VDD 1.71 to 1.89 V at fixed VCTRL and code near 2 MHz | 0.299 (ff_hot) | 3.545 | 3.545 (tt) | % | <= 12 | ring extracted, rest schematic | `supply` | met |
| startup_edge | enable rise to the first full-swing CLKOUT edge, at 1 MHz, trimmed code | 0.484 (tt) | 0.484 | 0.6246 (ff_hot) | us | <= 1 | ring extracted, rest schematic | `startup` | met |
| startup_settle | worst frequency error of any CLKOUT period after 5 us from enable, at 1 MHz, trimmed code | 0.0046 (ss_cold) | 0.0484 | 0.3943 (ff_hot) | % | <= 2 | ring extracted, rest schematic | `startup` | met |
| idd | supply current at 4 MHz, reference included, trimmed code | - | 7.882 | - | uA | <= 9 | ring extracted, rest schematic | `power` | met |
| mismatch_sigma | relative sigma of the untrimmed frequency at VCTRL 0.8 V, RANGE 01, 30 fixed-seed samples | - | 0.02675 (tt, sigma/mean of 30 samples) | - |  | <= 0.03 | ring extracted, rest schematic | `clock` | met |
| model_agreement | largest error of the model's frequency against the transistors, 1 to 4 MHz, trimmed code | 0.153 (ss_cold) | 0.384 | 0.77 (ff_hot) | % | <= 3 | model | `model` | met |
| phase_noise | phase noise at 100 kHz from a 2 MHz CLKOUT, estimated from .noise densities and a simulated ISF | -90.23 (ss_cold) | -88.29 | -85.64 (ff_hot) | dBc/Hz | <= -105 | estimate (.noise x ISF), ring extracted, rest schematic | `pnoise` | reported (stretch) |

**The project's own rows (signoff/loutick.toml: EN falling, power-up, IREF late, modes, low end, margins)**

| row | parameter | min | typ | max | unit | limit | view | bench | status |
|---|---|---|---|---|---|---|---|---|---|
| enfall_pulse | shortest whole CLKOUT high pulse after EN falls, times f, EN's fall swept in 0.1 ns steps across the CK fall that closes the EN latch (div2 alone, CK 8 MHz) | 0.4986 (ss_cold) | 0.4993 | 0.4996 (ff_hot) |  | >= 0.45 | schematic (div2) | `enfall` | met |
| enfall_quiet | CLKOUT's highest level after its last high pulse, EN's fall swept across the CK fall that closes the EN latch: no runt | 0.021 (ss_cold) | 0.029 | 0.264 (ff_hot) | % | <= 10 | schematic (div2) | `enfall` | met |
| pwrup_edge | VDD ramping from 0 to the corner's supply in 10 us with EN tied to it and IREF following it: time from VDD at 1.71 V to the first full-swing CLKOUT edge, 1 MHz point, trimmed code | 0.0827 (ff_hot) | 0.1213 | 0.5046 (ss_cold) | us | <= 1 | ring extracted, rest schematic | `startup` | met |
| pwrup_settle | worst frequency error of any CLKOUT period from 5 us after VDD reaches 1.71 V, power-up with EN tied to VDD, 1 MHz point, trimmed code | 0.0407 (tt) | 0.0407 | 0.3061 (ff_hot) | % | <= 2 | ring extracted, rest schematic | `startup` | met |
| irefl_edge | VDD settled and EN high, IREF arriving 5 us late: time from IREF's arrival to the first full-swing CLKOUT edge, 1 MHz point, trimmed code | 0.5538 (tt) | 0.5538 | 1.481 (ss_cold) | us | <= 1 | ring extracted, rest schematic | `startup` | **not met**; listed in signoff/pending |
| irefl_settle | worst frequency error of any CLKOUT period from 5 us after IREF arrives late, VDD settled, EN high, 1 MHz point, trimmed code | 1.356 (tt) | 1.356 | 4.961 (ff_hot) | % | <= 2 | ring extracted, rest schematic | `startup` | **not met**; listed in signoff/pending |
| restart_pulse | shortest CLKOUT pulse, high or low, from the first edge after each EN rise on, times f: start, a 20 ns EN low pulse, 200 ns and 2 us rests (R15) | 0.4544 (ff_hot) | 0.4876 | 0.4981 (ss_cold) |  | >= 0.45 | ring extracted, rest schematic | `modes_restart` | met |
| rails_runs | least CLKOUT frequency over the four codes with VCTRL at VDD (R14): the clock runs (a stopped one reads 0); VCTRL above the 1.1 V top of the tuning range can only be faster than its 1 MHz bottom | 2.242 (ss_cold) | 3.658 | 6.168 (ff_hot) | MHz | >= 1 | ring extracted, rest schematic | `modes_rails` | met |
| rails_swing | least CLKOUT swing as a share of VDD over the four codes with VCTRL at VDD (R14) | 100.3 (ff_hot) | 100.5 | 100.6 (ss_cold) | % | >= 90 | ring extracted, rest schematic | `modes_rails` | met |
| rails_ratio_min | least count of CK rising edges per CLKOUT period, four codes, VCTRL at VDD: 2 for a divider by 2 (counted over whole CLKOUT periods, so one missed CK edge in 20 periods reads 1.95) | 2 (all 3) | 2 | 2 (all 3) |  | >= 1.95 | ring extracted, rest schematic | `modes_rails` | met |
| rails_ratio_max | greatest count of CK rising edges per CLKOUT period, four codes, VCTRL at VDD: 2 for a divider by 2 (a stopped CLKOUT under a running CK reads far above) | 2 (all 3) | 2 | 2 (all 3) |  | <= 2.05 | ring extracted, rest schematic | `modes_rails` | met |
| rails_divide | CK rising edges off a divide by 2 over the whole CLKOUT periods of the window, worst of the four codes with VCTRL at VDD: one edge too many or too few reads 1, however many periods | 0 (all 3) | 0 | 0 (all 3) |  | <= 0.5 | ring extracted, rest schematic | `modes_rails` | met |
| ripple_ratio | CLKOUT period spread (max - min) under 30 mV of 0.62 MHz supply ripple over the static period change for VDD -30 mV to +30 mV (R16): 1 when the ring follows the ripple as a slow supply change | 0.536 (ss_cold) | 6.074 | 11.81 (ff_hot) |  | <= 1.5 | ring extracted, rest schematic | `modes_ripple` | **not met**; listed in signoff/pending |
| ripple_static | static CLKOUT period change for VDD -30 mV to +30 mV, the ratio's denominator (reported) | 0.1166 (ff_hot) | 0.3388 | 1.737 (ss_cold) | % | none (reported) | ring extracted, rest schematic | `modes_ripple` | reported (stretch) |
| ripple_spread | CLKOUT period spread under 30 mV of 0.62 MHz supply ripple, the ratio's numerator (reported) | 0.9311 (ss_cold) | 2.058 | 2.058 (tt) | % | none (reported) | ring extracted, rest schematic | `modes_ripple` | reported (stretch) |
| lowend_ck | full-swing (10% to 90% of VDD) CK rising edges in 1 to 40 us at the lowest current at which the tune bench reads a frequency | 7 (ss_cold) | 11 | 26 (ff_hot) |  | >= 6 | ring extracted; schmitt, div2 schematic | `lowend` | met |
| lowend_clk | full-swing (10% to 90% of VDD) CLKOUT rising edges in 1 to 40 us at the lowest current at which the tune bench reads a frequency | 4 (ss_cold) | 6 | 13 (ff_hot) |  | >= 3 | ring extracted; schmitt, div2 schematic | `lowend` | met |
| lowend_ck_mismatch | full-swing CK rising edges in 1 to 40 us at the lowest tuned current, in every one of 30 mismatch samples | 0 (ff_hot sample 2) | - | 29 (ff_hot sample 5) |  | >= 6 | ring extracted; schmitt, div2 schematic | `lowend` | **not met**; listed in signoff/pending |
| lowend_clk_mismatch | full-swing CLKOUT rising edges in 1 to 40 us at the lowest tuned current, in every one of 30 mismatch samples | 0 (ff_hot sample 2) | - | 15 (ff_hot sample 5) |  | >= 3 | ring extracted; schmitt, div2 schematic | `lowend` | **not met**; listed in signoff/pending |
| margin_f_lo | CLKOUT frequency at VCTRL 0.5 V, trimmed code, with 10% margin under range_low's 1 MHz | 0 (tt) | 0 | 0.6463 (ff_hot) | MHz | <= 0.9 | ring extracted, rest schematic | `tune` | met |
| margin_f_hi | CLKOUT frequency at VCTRL 1.1 V, trimmed code, with 10% margin over range_high's 4 MHz | 4.532 (ss_cold) | 4.884 | 5.901 (ff_hot) | MHz | >= 4.4 | ring extracted, rest schematic | `tune` | met |
| margin_kvco_max | greatest tuning gain within 1 to 4 MHz, trimmed code, with 10% margin under kvco_max's 16 MHz/V | 9.416 (ff_hot) | 10.37 | 10.37 (tt) | MHz/V | <= 14.4 | ring extracted, rest schematic | `tune` | met |
| margin_v0 | intercept V0 of the line through the 1 and 4 MHz points, trimmed code: the window in which a x1.5 code step keeps both 10% margins | 0.4448 (ff_hot) | 0.5527 | 0.6151 (ss_cold) | V | 0.42 to 0.64 | ring extracted, rest schematic | `tune` | met |
| model_vtoi_slope | model: vtoi's fitted slope dI1/dVCTRL over 0.8 to 1.1 V (block .dc of the top cell, code 00), within +-5% of its nominal 0.8738 uA/V | - | 0.8738 | - | uA/V | 0.83 to 0.917 | model | `model` | met |

View "ring extracted, rest schematic": the whole clock with the drawn ring's extracted netlist (layout/ring.py, Magic's capacitance extraction; signoff/loutick.toml gives the ring its layout key) and bias, vtoi, schmitt and div2 as schematic transistors with junction areas and wire estimates. signoff's values.csv calls this view "schematic", since four of the five blocks are.

**Rows open in signoff/pending** (the project's list of rows not met or not measured, with figures, attempts and reasons, as it stands beside this table):

- `ripple_ratio`: tt 6.07, ff_hot 11.81 against 1.5 (ss_cold 0.54, met; CI run, `bash .ci/run` on a clean clone of 1b1c44d): CLKOUT's period spread under 30 mV of 0.62 MHz ripple is 2.06, 0.93 and 1.38% at tt, ss_cold and ff_hot, while the static change for +-30 mV is 0.34, 1.74 and 0.12%, at tt under 3 times the runs' own period spread; where static pushing is near zero no ring can meet a ratio to it. Four attempts (doc/design-notes.md, supply ripple and restart): timing MIMs to VDD (tt spread 3.94 -> 1.43%, schematic, kept), the start-up MIM to VSS (1.13%, not kept: the start-up pull needs it), VBN decoupled by 4.2 pF (1.06% at tt in the CI run of f564de7), and without it (2.06%, kept: the decoupling held pwrup_settle at 8% and the IREF-late rows out of reach); what is left is VBN's coupling from VDD through the start-up node SU and vtoi's output junctions, against a diode of tens of uS
- `lowend_ck_mismatch`: 0 CK edges (at least 6) in ff_hot mismatch sample 2 of 30 at 25.5 nA; the other 29 give 23 to 29 (CI run, `bash .ci/run` on a clean clone of 1b1c44d). 25.5 nA was the tune bench's lowest reading point (tt, 0.5 V, code 10) before the benches held RANGE from the operating point on; the lowest current at which the tune bench now reads a frequency is 54.9 nA (ff_hot, 0.5 V, code 01; `python3 -m loutick.benches iring --corner C`, on the circuit before the Schmitt's own bias), where sample 2 gave 53 CK edges and 27 CLKOUT edges on that circuit. The deck keeps 25.5 nA, below every corner's lowest tuned current. Three attempts at 25.5 nA (doc/design-notes.md, Schmitt): B's tail 8 units (14 of 30 samples stopped -> 5), A's tail 4 units (stopped the nominal circuit, not kept), A four ring stages wide (5 -> 1, kept); the ring swings under 0.3 V there, and A's trip against RING's top is a mismatch of one minimum PMOS switch pair against another
- `lowend_clk_mismatch`: 0 CLKOUT edges (at least 3) in ff_hot mismatch sample 2 of 30 at 25.5 nA, the same draw as lowend_ck_mismatch (CK stopped); the other 29 give 12 to 15 (CI run, `bash .ci/run` on a clean clone of 1b1c44d); see lowend_ck_mismatch for 54.9 nA
- `irefl_edge`: IREF arriving 5 us late, VDD settled and EN high: first edge 1.481 us at ss_cold against 1 us; 0.554 us at tt and 0.769 us at ff_hot, met (CI run, `bash .ci/run` on a clean clone of 1b1c44d). The edge depends on where in its slow period before IREF (on IREF's 50 MOhm leak) the ring is when IREF arrives: at ff_hot 1.206 us in a run at a VCTRL 0.1% away, 0.11 us in a probe. Attempts (doc/design-notes.md, IREF late): three sizes of an IREF-arrival kick of the start-up pull (first edge earlier, settling worse, not kept), VBP's diode three times as strong (kept), five times (1.20 us at ff_hot), the Schmitt's heads at a quarter of the gate (1.27 us); what is left is vtoi's mirror gate vgp_c, 43 unit gates on the 8-unit diode, a time constant of microseconds at the 1 MHz point
- `irefl_settle`: IREF arriving 5 us late: worst period error from 5 us after its arrival, against the frequency settled 15 us after the window, 4.96% at ff_hot against 2%; 1.36% at tt and 1.91% at ss_cold, met (CI run, `bash .ci/run` on a clean clone of 1b1c44d). The same attempts as irefl_edge: VBP's diode five times as strong gave 2.85% at ff_hot (probe), and what is left is vgp_c's time constant of about 2.5 us at ff_hot; halving the mirror's gate area would raise vtoi's mismatch share by the square root of two, with mismatch_sigma met by 11% on one draw and missed on two of four (mismatch_budget)

**Other open items in signoff/pending** (parts not built and the project's own figures not met):

- `phase_noise_goal`: stretch row phase_noise (printed, gates nothing) missed: L(100 kHz) at 2 MHz -88.29 / -90.23 / -85.64 dBc/Hz at tt / ss_cold / ff_hot against -105 (CI run, `bash .ci/run` on a clean clone of 1b1c44d; pnoise bench, ring extracted; an estimate from .noise densities and a simulated ISF; -87.99 / -90.56 / -85.54 in the CI run of f564de7, before the Schmitt's own bias). Best of the recorded attempts (doc/design-notes.md, phase noise, attempts on the stretch row; schematic, `signoff sim signoff/loutick.toml pnoise --corner C --schematic` on scratch circuits from 9e01eca): -96.11 / -94.14 / -89.45 with the starving NMOS units source-degenerated (unchanged schematic -88.44 / -89.76 / -85.16), at the price of kvco_max 21.3 MHz/V and pwrup_settle 12.1% at tt; timing MIMs x2 -91.49 at 5.3 uA, x4 with vtoi's outputs x2 -95.01 at 7.8 uA (both lose range_high); starving units W=0.42 L=20 -89.42. Out of reach at this current: the tails' white noise is near 2qI whatever their size, so at a fixed f L goes as 1/I, the swing cancels and more stages only cost current; -105 needs about 50 times the current (IRING near 20 uA, some 55 uA at 2 MHz), 31 dB from a ring oscillator's thermal bound (16kT/3P)
- `mismatch_budget`: the sum in quadrature of each device's one-sigma sensitivity is 2.75% against the 2.0% design budget (benches/blocks/sensitivity.py, doc/mismatch.md: the three PMOS stage switches 1.0 to 1.1% each, the NMOS diode 1.25%); mismatch_sigma's 30 samples are drawn anew whenever a netlist change moves the draw order, and four draws of this circuit read 3.38, 2.94, 3.59 and 2.68% (the last the CI run of 1b1c44d, met): mean 3.15%, so the row is met or missed by the draw. Nine attempts recorded (doc/design-notes.md, mismatch): larger switches brought supply pushing back (25 to 35%); PMOS switches at W=0.84, paired draws, 2.83 -> 2.50% (schematic), not kept for the cold pushing, the redrawn ring and margin_v0
- `ring_pushing_share`: ring alone 9.75% over 1.71 to 1.89 V at ss_cold, IRING 300 nA, over the plan's 6% share (17.68% tt_cold, 14.10% ss_cold_rclow, 2.39% tt, 0.35% ff_hot; benches/blocks/ring_alone.sp, schematic, ip/ring.spice as on ca01137); f falls as VDD rises. Cause (doc/design-notes.md, ring, supply pushing when cold): when cold each stage's tail drain is drained to VSS while its NMOS switch is off, and its refill at turn-on starts at a fixed input (0.60 V) while the PMOS switch stops at VDD - 0.74 V, so the higher VDD, the more of the refill the head pays and the less the output: the slow edge starts later (8 ns in: 0.25 V down at 1.71 V, 0.15 V at 1.89 V). Eight attempts recorded there: heads 6x (16.87% tt_cold), NMOS switches L = 0.5 (16.69%), a follower clamp from VDD (ring stops), MIMs to VSS (17.66%), tail on the output with the switch at VSS in all stages (+9.49%) or one (7.3 to 7.6%), a cascode at VBN (1.78% at W = 4 but ss_cold 23% slower and a knife edge in W), and that order in stages 2 and 3: best, 1.66 / 3.33 / 2.74 / 2.87 / 0.72% at tt_cold / ss_cold_rclow / ss_cold / tt / ff_hot, under 3.4% at all ten corners at 120 to 600 nA; not kept: it needs a layout change, slows the ring 27% at ss_cold (whole clock's top code 3.30 MHz at 1.1 V against 5.30, range_high lost) and raises the ring's mismatch sum from 2.87 to 3.09% (sensitivity.py's method, with the Schmitt of 9e01eca)
- `crossing_supply_pushing`: the whole clock's supply pushing 18.33% at tt_cold (code 10) and 13.21% at ss_cold_rclow (code 01) against 12%; 5.48% at ss_cold, 4.26% at tt (supply bench, `python3 -m loutick.benches supply --corner C`, schematic ring, on ca01137); the ring alone gives 17.68% and 14.10% there at 300 nA (ring_pushing_share, same cause). With the best attempt (stages 2 and 3 with the tail on the output, the NMOS switch at VSS): 2.30% at tt_cold, 2.77% at ss_cold_rclow, 2.24% at ss_cold, 2.32% at tt, each at code 11 (same bench and folder, schematic); not kept, for the range, mismatch and layout costs in ring_pushing_share. Within reach only if the ring's redrawn layout pays for it in the corner spread (R9: a 2-unit NMOS diode gives back ss_cold's top code, 5.96 MHz, with 0.815 MHz at 0.5 V on code 00 at ff_hot) and in mismatch (R10)
- `ifloor_budget`: IFLOOR at VCTRL 0 V is 15.5 nA at ff_hot, about 15% of the 1 MHz point's current against the plan's 2% (4.03 nA at tt, 3.77 at ss_cold; model bench ifloor_na, ring extracted, this circuit): at ff_hot the ring's minimum PMOS switches leak 1.8 to 7.3 nA and the clock stands still under 9 nA, so the floor copies that leakage; it yields to IRING (a quarter of VBN's current is taken out of it) and is nil at the 1 MHz point, 2 nA at VCTRL 0.5 V (f_lo_mhz 0.650 at ff_hot against 0.9, `signoff sim signoff/loutick.toml tune --corner ff_hot --samples 0`, the circuit before the Schmitt's own bias). With it the clock turns at VCTRL 0 V: `make vctrl0` (schematic ring, 450 us) 33.48 kHz at tt, 14.94 at ss_cold, 279.5 at ff_hot (doc/design-notes.md, VCTRL at 0 V)
- `schmitt_budget`: the Schmitt draws 2.08 uA at the trimmed 4 MHz point at tt against the plan's 0.8 uA (`make budgets`, schematic ring; 2.32 uA with the ring extracted, a scratch split of the power bench's deck): the replica four ring stages wide (R8, the lowend rows) carries 2 IRING, and its own bias (R15, R13, IREF late) IRING more; the whole clock's idd is 7.88 uA against 9 (CI run, `bash .ci/run` on a clean clone of 1b1c44d)
- `margin_short`: rows met with less than the 10% of their limit to spare that the design rule asks (CI run, `bash .ci/run` on a clean clone of 1b1c44d): restart_pulse 0.4544 against 0.45 at ff_hot, margin_v0 0.4448 V against the 0.42 V edge at ff_hot, irefl_settle 1.91% against 2% at ss_cold; div2's 1.58 uA against its 1.7 uA budget (`make budgets`, tt, schematic ring)

<!-- END electrical characteristics -->

## Typical curves

Generated by `python3 -m loutick.datasheet plots`.

<!-- BEGIN figures: written by `python3 -m loutick.datasheet plots`; do not edit by hand -->

Plots from the signoff run of 1b1c44d (CI: bash .ci/run on a clean clone) and from `python3 -m loutick.datasheet sim`, which ran the few more whole-clock transients on that run's own netlists and model headers (transients 18; wall 205 s; ngspice CPU 373 s). View of every plot: the whole clock, ring extracted, rest schematic (the ring as the run's netlists hold it; bias, vtoi, schmitt and div2 schematic).

**Tuning curves f(VCTRL) at each corner's trimmed code.** Run: tune bench of the signoff run of 1b1c44d (spec/tune/CORNER/command.log: 13 points, 50 mV apart, at the code its trim chose).

![Tuning curves f(VCTRL) at each corner's trimmed code](ds_tuning.png)

**Frequency against supply at the 2 MHz point.** Run: supply bench of the signoff run of 1b1c44d (1.71, 1.80, 1.89 V) and 12 runs of the sim step (1.74, 1.77, 1.83, 1.86 V at each corner, same code and VCTRL; build/ds_runs/supply.csv).

![Frequency against supply at the 2 MHz point](ds_supply.png)

**Start-up: CLKOUT after EN rises, tt.** Run: startup bench of the signoff run of 1b1c44d (spec/startup/tt/startup_*_start.dat, the EN-step run at the trimmed 1 MHz point).

![Start-up: CLKOUT after EN rises, tt](ds_startup.png)

**Supply current and duty against frequency, tt.** Run: 6 runs of the sim step at tt, trimmed code, VCTRL 0.6, 0.7, 0.8, 0.9, 1, 1.1 V (build/ds_runs/power.csv); the power bench's point and the tune bench's duty at the three corners, of the signoff run of 1b1c44d.

![Supply current and duty against frequency, tt](ds_duty_idd.png)

**Mismatch spread of f, 30 samples, tt.** Run: clock bench of the signoff run of 1b1c44d (spec/clock/tt_sample_N/post.log, 30 fixed-seed samples, VCTRL 0.8 V, RANGE 01, untrimmed).

![Mismatch spread of f, 30 samples, tt](ds_mismatch.png)

**Model curves:** drawn dashed from `build/ds_in/model.csv` (model).

**Phase noise:** ![phase-noise estimate](ds_pnoise.png) an estimate from .noise densities and a simulated ISF (`build/ds_in/pnoise.csv`).

<!-- END figures -->

Inputs of the two curves above: build/ds_in/model.csv is the tt, ss_cold and ff_hot rows of
build/model/tuning.csv from `python3 -m loutick.modelrecords --conditions tt,ss_cold,ff_hot` (model, its
parameters from block runs on this circuit with the ring extracted; 272 s), with the code as an integer;
build/ds_in/pnoise.csv holds the three l100k_dbchz figures of the CI run of 1b1c44d (one point a corner,
at 100 kHz only). `make model-records` over all ten conditions stopped at a crossing on this circuit (the
ring's frequency against its current fell from 6.732 to 6.709 MHz between two ring runs near 2 uA, which
the model refuses; design notes, model).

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
- **VCTRL at 0 V** (an empty loop filter): with IRING nil the floor current turns the ring. `make vctrl0`
  (outside CI and not a row; schematic ring, code 00, 450 us a corner, this circuit) read CLKOUT at 33.48
  kHz at tt, 14.94 kHz at ss_cold and 279.5 kHz at ff_hot, full swing, 50% duty (design notes, VCTRL at
  0 V). A loop that starts from an empty filter sees CLKOUT running, slowly; the floor at ff_hot is
  above the plan's 2% of the 1 MHz current at VCTRL 0 V only (signoff/pending, ifloor_budget).

### RANGE1, RANGE0

- The code scales vtoi's output current by 8/8, 12/8, 18/8 or 27/8 (00, 01, 10, 11): steps of x1.5, a span
  of x3.4, which covers the spread of f at a fixed code from ss_cold to ff_hot.
- The part must be trimmed: the code that puts 1 to 4 MHz inside 0.5 to 1.1 V depends on the process and
  temperature (row trim_code: one code at tt, the next up at ss_cold, the next down at ff_hot). A
  frequency-locked loop with a digital trim search is planned around the IP; until then the integrator
  applies the rule of loutick/trim.py (lowest code with f(1.1 V) >= 4.4 MHz and f(0.5 V) <= 0.9 MHz).
- RANGE may be changed while the clock runs (the switches sit in vtoi's cascode legs, away from the
  diode). **No bench checks a code change while running**: no row covers its step or the absence of a
  glitch.

### EN

| mode | what happens | guaranteed by (rows) | status in the run of the table |
|---|---|---|---|
| EN rises (bias settled, EN low 10 us before) | the ring leaves its parked state from the levels it runs from: the first CLKOUT edge within a microsecond, the first pulses whole | startup_edge (first full-swing edge within 1 us), startup_settle (every period within 2% from 5 us on), restart_pulse (every pulse from the first edge on at least 0.45 / f) | met at the three corners (restart_pulse has under 10% margin at ff_hot: signoff/pending, margin_short) |
| restart after a short or long rest | as above, after EN low for 20 ns, 200 ns and 2 us | restart_pulse | met |
| EN falls | taken only between CLKOUT's fall and the next CK fall: the last high pulse is whole, CLKOUT then stays low, no runt | enfall_pulse, enfall_quiet (div2 alone, schematic, CK 8 MHz from a Schmitt-like driver, EN's fall in 0.1 ns steps across the deciding CK fall); in the whole clock, restart_pulse also holds the last high pulse before each of its three EN falls | met |
| EN low | ring parked (its NAND output high), divider reset, CLKOUT low; bias and vtoi stay on, so the restart needs no bias settling | (the restart rows start from this state) | the standby current with EN low is not characterised by any row |
| power-up with EN tied to VDD | VDD from 0 to its level in 10 us, IREF with it: a start-up pull in the ring brings VBN and VBP up | pwrup_edge (first edge within 1 us of VDD reaching 1.71 V), pwrup_settle (2% from 5 us on, against the frequency settled 15 us later) | met at the three corners |
| IREF arriving late | VDD settled and EN high, the ring running slowly on IREF's leak, IREF arriving 5 us later | irefl_edge, irefl_settle (the startup rows' limits) | met at tt; **irefl_edge not met at ss_cold, irefl_settle not met at ff_hot** (signoff/pending) |
| supply ripple | 30 mV of 0.62 MHz on VDD | ripple_ratio (period spread under ripple at most 1.5 times the static change for +-30 mV); ripple_spread reports the spread itself | **ripple_ratio not met at tt and ff_hot** (signoff/pending) |

What the integrator should do about the open rows, from what was run:

- **IREF late (irefl_edge at ss_cold, irefl_settle at ff_hot).** Before IREF arrives the clock runs slowly
  on what IREF's source leaks (the bench's 50 MOhm); when IREF arrives vtoi's mirror gate settles on a
  time constant of about 2.5 us at ff_hot's 1 MHz point, so 5 us later the frequency is still 5% off
  there, and at ss_cold the first edge after IREF's arrival came 1.48 us later. Bring IREF up with or
  before VDD (power-up with IREF following VDD meets its rows at every corner), or keep EN low until IREF
  has been present for about 10 us; the startup rows, met at every corner, start from a settled bias.
- **Supply ripple (ripple_ratio).** In the run of the table, 30 mV of 0.62 MHz ripple spread the period
  by about 2.1% at tt and 1.4% at ff_hot (row ripple_spread), several times the static change for +-30
  mV there, which is nearly nil (row ripple_static). Filter VDD where the period's spread matters.
- **Mismatch.** The untrimmed frequency's sigma over 30 samples is 2.68% in the run of the table (row
  mismatch_sigma, at most 3%), but other draws of 30 samples of this circuit read 2.94 to 3.59%
  (doc/mismatch.md): plan for about 3.2%. A part's own trim takes up its offset only in the code's x1.5
  steps, inside the trim's 10% margins; no row runs the trimmed tuning range over mismatch samples. At
  25.5 nA into VBN, under the lowest current at which the tune bench reads a frequency (about 55 nA),
  one mismatch sample of 30 stopped CK at ff_hot (rows lowend_ck_mismatch, lowend_clk_mismatch): on such
  a part the clock can stop at the very bottom of the tuning range at ff_hot, where f is under 1 MHz
  anyway.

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

Parameters per corner (the model bench in the CI run of 1b1c44d; the same figures from `signoff sim
signoff/loutick.toml model --corner C` on this commit):

| parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| trimmed code (transistor trim) | 10 | 11 | 01 |
| V0, vtoi's intercept (V) | 0.586 | 0.641 | 0.529 |
| G, vtoi's slope (uA/V) | 0.874 | 0.848 | 0.897 |
| R = 1/G (kOhm) | 1144 | 1180 | 1115 |
| IFLOOR at VCTRL 0 V (nA; it yields to IRING) | 4.03 | 3.77 | 15.48 |
| w(01), w(10), w(11) | 1.500, 2.250, 3.375 | 1.500, 2.250, 3.375 | 1.500, 2.250, 3.375 |
| IRING for 2 MHz at CLKOUT (nA) | 427 | 563 | 221 |
| K at that current (MHz of CK per uA) | 9.37 | 7.10 | 18.11 |
| small-current term, -dlnK/dlnI | 0.053 | 0.031 | 0.139 |
| supply term s (% of f_CK per V) | -20.8 | -21.1 | -2.8 |
| **err_pct**, model against the whole clock (transistors, ring extracted), 1 to 4 MHz, 5 VCTRL points | **0.38** | **0.15** | **0.77** |

model_agreement (at most 3% at each corner) is met at all three corners in these runs. The row
model_vtoi_slope holds G at tt within +-5% of 0.874 uA/V: circuit fault 2 (tests/faults/
vtoi_string_segment.patch, one resistor segment of eight left open) moves G to 0.963 uA/V, which the model
follows and model_agreement cannot see, and that row catches it. Records too long for CI (tuning curves for
every code at the corners and crossings, f against temperature, the code search a frequency-locked loop
would make) come from the model: `make model-records` writes them under build/model/, each labelled model.
The model also carries the phase-noise estimate's figures as plain fields (model.Noise), for the loop.
<!-- END model -->

## Phase noise

<!-- BEGIN phase noise: from the pnoise bench (loutick/pnoise.py); every figure here is an estimate -->
The stretch row phase_noise (at most -105 dBc/Hz at 100 kHz from 2 MHz) reads an **estimate**: ngspice has
no periodic noise analysis, so the pnoise bench takes .noise densities at the circuit's operating points
(the parked clock's VBN and VBP, and copies of a stage's starving devices at the running ring's bias) and
an impulse sensitivity function simulated by injecting small charges into RING at 12 phases in transient.
At the trimmed code and the VCTRL for 2 MHz, ring extracted (the pnoise bench in the CI run of
1b1c44d, `bash .ci/run` on a clean clone):

| part of L(100 kHz), dBc/Hz | tt | ss_cold | ff_hot |
|---|---|---|---|
| **total, l100k_dbchz** | **-88.29** | **-90.23** | **-85.64** |
| IRING's noise from vtoi and bias, through VBN | -95.06 | -94.99 | -94.20 |
| the ring's bias diodes (VBN, VBP) | -95.56 | -97.34 | -93.51 |
| the ring's starving devices, white, through the ISF's rms | -90.68 | -93.78 | -87.31 |
| the ring's starving devices, flicker, through the ISF's dc part | -104.17 | -105.31 | -103.68 |

The goal is missed by 14.8 to 19.4 dB (attempts on it, and why it is out of reach at this current:
doc/design-notes.md, phase noise); the ring's own tails dominate (their white noise integrates over RING's
slow, tail-limited fall, about 40% of a period). Left out: the switches' own noise, the Schmitt's and
div2's noise beyond their share at VBN, supply and substrate noise, IREF's own noise (an ideal source in
the bench) and the loop filter's; cyclostationary effects are only approximated (doc/design-notes.md,
phase noise).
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
| ring area | 2259 um2 (55.2 x 40.9 um) | `signoff run signoff/ring.toml -j 2 --out build/ringrun` on the third circuit's ring (ring.area_um2), SIGNOFF OPEN |
| DRC | KLayout and Magic: clean | same run |
| LVS | netgen: match against ip/ring.spice | same run |
| extracted wiring | 179 fF in all (ring.wiring_fF); 3.29, 2.92 and 4.20 fF on n1, n2 and RING | same run; per node from `signoff extract signoff/ring.toml ring` |
| ring frequency at IRING 350 nA, RING into one switch's gate (twice CLKOUT's) | 3.175 MHz tt, 2.540 MHz ss_cold, 4.109 MHz ff_hot, extracted (schematic 3.976, 3.115, 5.239) | same run (rows ring_f_*, open), schematic from `signoff sim signoff/ring.toml ring_alone --schematic --corner C` |

The drawn ring runs 18 to 22% slower than its schematic at a fixed current, outside the rows' 15% (open
in signoff/pending): each timing node carries 2.9 to 4.2 fF of drawing against a 1.8 x 1.8 um MIM, and
the ring loses about 6% of f per fF on each node (doc/design-notes.md, third circuit, layout). The
whole-clock figures above were made with the second circuit's drawn ring and have not been rerun on this
one.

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
