# loutick

The integrator's datasheet: [doc/datasheet.md](doc/datasheet.md).

loutick is a microwatt voltage-controlled clock IP on SKY130: 1 to 4 MHz at 50% duty into 100 fF from
under 9 uA, for clocking a DC-DC converter in light-load mode. VCTRL (0.5 to 1.1 V, a MOS gate only)
sets the frequency, a 2-bit RANGE code trims the range, EN starts the clock at once and stops it only
after a whole last high pulse. It is hand-written SPICE on sky130_fd_pr nfet_01v8, pfet_01v8,
res_high_po and cap_mim_m3_1, in five blocks:

```
 IREF ─► bias ──VCASP────────► vtoi ◄── VCTRL, RANGE1:0 ; SU (ring's start-up pull)
          └──IFLOOR──┐     ┌─────┘IRING
                     ▼     ▼
                     ring ──RING──► schmitt ──CK──► div2 ──► CLKOUT
                     ▲  └─VBP,VBN──┘                 │
                     └──────────── ENQ ◄─────────────┘◄── EN
```

- **bias** (ip/bias.spice): IREF (1 uA) into an NMOS diode; VCASP for vtoi's cascodes and its
  limit's reference, and a floor current IFLOOR that keeps the ring turning with VCTRL at 0 V (about
  4 nA at every corner, counted mirrors); it yields to IRING and is nil at the 1 MHz point. Always on.
- **vtoi** (ip/vtoi.spice): source-degenerated NMOS follower over res_high_po, a PMOS diode of 8 equal
  units under low-voltage cascodes, and an output mirror of 8, 12, 18 or 27 units chosen by RANGE
  (steps of x1.5), an off group's current steered to VSS rather than cut (a RANGE change steps f); a
  limit, off inside the tuning range, where a replica of the follower injects the excess over about
  0.62 uA into the mirror, so VCTRL at VDD keeps the clock running. Always on.
- **ring** (ip/ring.spice, drawn: layout/ring.py): three current-starved stages at twice the output
  frequency, the first a NAND with EN's latched copy, and a start-up pull that brings the bias gates to
  their levels while the supply comes up. Its supply rejection is its stage (design review R23): a
  head on VBP feeds a PMOS switch into the node, the tail pulls the node down all the time, and a PMOS
  diode clamp from VDD holds the low level at VDD - Vcl; both ends of every node's swing and the next
  switch's trip are referred to VDD, no device switches against VSS, and the timing MIMs return to VDD.
  NMOS units W=0.5 L=20, whose drains ride with VDD with little change of current.
- **schmitt** (ip/schmitt.spice): one replica of a ring stage at half its current, with a switched
  hysteresis tail, so it trips where the ring does; a stage B pulled up by a PMOS switch on the
  replica and pulled down by a mirror of a RING-low detector, so both its levels are current ratios and
  it draws nothing while the replica is low or the ring parked; a current-limited inverter and an
  unstarved output. Its tails sit on an NMOS diode of its own fed from VBP, so their switching leaves
  the ring's VBN undisturbed.
- **div2** (ip/div2.spice): a master-slave toggle divider with its own non-overlapping phases, an
  asynchronous reset, an EN latch open only while master and slave are both low, and the CLKOUT driver.

ip/loutick.spice only wires the five blocks. Design failures met on the way are in doc/design-notes.md,
the design reviews' findings with what covers each in doc/review.md, the mismatch budget in
doc/mismatch.md and the crossings in doc/crossings.md. The ring's layout:

![ring layout](doc/ring_layout.png)

## Results

From `signoff run signoff/loutick.toml` on commit 8c3d730 of the third circuit, run in the working tree
on 2026-12-26 (four corners; the table below is written by `python3 -m loutick.datasheet table` from that
run's spec/values.csv and checks that the run's netlists and decks match this tree; the clean-clone CI
runs are under "CI"). In every whole-clock row the **ring is extracted** (layout/ring.py, Magic's
capacitance extraction) and bias, vtoi, schmitt and div2 are **schematic** transistors with junction areas
and wire estimates; signoff's own table calls that view "schematic" because four of the five blocks are.
Corners: tt (1.80 V, 27 C), ss_cold (ss, 1.71 V, -40 C, res and cap high), ff_hot (ff, 1.89 V, 105 C, res
and cap low), and the project's own tt_cold (tt, 1.80 V, -40 C). model rows are the model's
(loutick/model.py) against the transistors; phase_noise is an estimate.

<!-- BEGIN electrical characteristics: written by `python3 -m loutick.datasheet table`; do not edit by hand -->

Figures from `signoff run signoff/loutick.toml` on commit **8c3d730** (the integration's signoff run signoff/loutick.toml on 8c3d730, four corners, ring extracted, 2026-12-26 (in the working tree, not a clean clone); the run's 13 netlist and bench files match this tree). Min and max are the least and greatest over the corners the row is judged at (or over its mismatch samples), each with where it was read; typ is the tt figure. Status: signoff's verdict per row (report.json).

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

In that run: the trim chose RANGE 10 at tt, 11 at ss_cold, 01 at ff_hot and 11 at tt_cold; the model
agrees with the transistors within 0.377 / 0.294 / 0.715 / 0.240% (model_agreement, limit 3%); the
phase-noise estimate gives -86.71 / -88.33 / -85.07 / -87.67 dBc/Hz at 100 kHz from 2 MHz (stretch goal
-105, missed); mismatch_sigma is 2.09% on its 30 samples (limit 3%; the sum of the devices' sensitivities
is 1.51%, doc/mismatch.md); supply pushing 0.54 to 0.85% (limit 12%); idd 7.49 uA at 4 MHz, tt (limit 9).
CLKOUT at VCTRL 0.8 V, RANGE 01, tt: 1.397 MHz with the ring extracted. Missed rows (the power-up and
brown-out pulses, brownout_edge at ss_cold, the IREF-late rows, ripple_ratio) are in signoff/pending with
their attempts. A swing over 100% is CLKOUT's overshoot beyond the rails into 100 fF, (max - min)/VDD of
the samples.

The drawn ring alone (`signoff run signoff/ring.toml`): **SIGNOFF PASS**. DRC (KLayout and Magic) clean,
LVS (netgen) match, capacitance extraction (179 fF of wiring in all; 3.29, 2.92 and 4.20 fF on the timing
nodes n1, n2 and RING); the layout fault (RING's MIM drawn 1.8 x 1.4 um) is caught by LVS. Its rows at
IRING 350 nA with RING into one switch's gate, extracted: 3.175 MHz at tt, 2.540 at ss_cold, 4.109 at
ff_hot, 9.5, 8.7 and 10.2% under the ring as designed (schematic with the plan's wire estimates: 3.510,
2.783, 4.578 MHz), inside their 15% windows. Area 55.2 x 40.9 um = 2259 um2.

Rows missed and parts not built yet are in signoff/pending, with their figures, attempts and reasons;
CI prints it. CI's wall time and verdicts are under "CI" below.

## Set-up and the two commands

The project needs ngspice, the SKY130 kit under `$PDK_ROOT` (sky130A), Python 3 with numpy, scipy,
matplotlib and pytest, GNU make, and **signoff**, the project's sign-off tool, on the PATH. On a fresh
machine with those tools:

    make clock      # the main job: the whole clock at the typical corner with the drawn ring extracted, printing its view, f, duty and idd
    bash .ci/run    # installs the Python packages and make if missing, builds, then `make test`

`make test` runs the pytest tests of the measurement code (tests/), then `signoff run` on each
configuration in signoff/, then prints signoff/pending. Only a last line of **SIGNOFF PASS** from
`signoff run` is signed off; SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

While designing: `signoff sim signoff/loutick.toml BENCH --corner tt` runs one bench at one corner;
`python3 -m loutick.benches BENCH --corner C` runs a command bench outside signoff; block design decks
run with `bash benches/blocks/run.sh benches/blocks/DECK.sp CORNER`; `make tables` builds the gm/ID and
delay tables (build/tables/) that the sizes were read from.

## CI

Third circuit, four corners. `bash .ci/run` on a clean clone of 961e931 (the circuit, benches and table of
this page) with an empty HOME: exit 0, **1490 s of wall time** (24.8 minutes) on the 8-core machine, with a
4-condition model-records run, the datasheet's 18 transients and a few design runs beside it for its
first 12 minutes; values.csv the same as the integration run's (the table above) in every row and sample.
pytest: 430 passed. signoff/loutick.toml: **SIGNOFF OPEN**, 39 of 46 spec items met and every failing row
listed in signoff/pending (spec 1298 s); faults 2 of 2 passed (vtoi_limit_gate caught by function_typ,
vtoi_string_segment by model_vtoi_slope; 165 s). signoff/ring.toml: **SIGNOFF PASS** (its layout fault
caught by LVS). The integration's own `signoff run signoff/loutick.toml` on 8c3d730 took 1347 s.
Transients per corner (tt / ss_cold / ff_hot / tt_cold): tune 15 / 16 / 14 / 16, supply 8 / 9 / 7 / 11,
startup 14 / 15 / 13 / 15 (its 10 us and 1 us power-ups, two brown-outs, the EN step and IREF late, each
running on past its window), power 7 (tt), model 16 / 17 / 15 / 17 (with 4 .dc each), pnoise 10 / 11 / 9 /
13 (with its .noise decks); plain decks: clock 1 a corner and 30 samples at tt, lowend 1 a corner and 30
samples at ff_hot, enfall 1 a corner (31 div2 copies each), modes_rails 8, modes_ripple 3, modes_restart 1
and modes_range 1 a corner; faults: the clock deck (1) and the model bench (16 + 4 .dc) at tt; ring.toml
3. The plan's 20 minutes for the whole of CI are not reached with four corners.

The second circuit's clean-clone CI runs (three corners): 8b9c5f1 1614 s, f040c49 1787 s, d235859 1528 s,
54fd630 1499 s, each exit 0 with SIGNOFF OPEN for loutick and SIGNOFF PASS for ring.

## Layout of the project

ip/ (blocks and the top cell), layout/ (ring.py draws the ring with gdstk, png.py its picture),
benches/ (plain decks: clock, enfall, modes_restart, modes_rails, modes_ripple, lowend, ring_alone_row;
benches/blocks/ block design decks and the sensitivity script), loutick/ (Python: ngspice runner,
measure, trim, benches, model, modelbench, blockruns, modelrecords, pnoise, datasheet, tables, corners), signoff/ (loutick.toml for the whole clock, ring.toml for the
drawn ring, the locked limits copy, pending), tests/ (pytest; cases/ written by tests/cases/make_cases.py;
faults/ the planted faults), doc/ (design notes, review tables, mismatch, crossings, layout picture),
Makefile, .ci/run.
