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

From `bash .ci/run` on a clean clone of commit 8b9c5f1 (the circuit and benches of this commit; the table
below is written by `python3 -m loutick.datasheet table` from that run's spec/values.csv and checks that
the run's netlists and decks match this tree). In every whole-clock row the **ring is extracted**
(layout/ring.py, Magic's capacitance extraction) and bias, vtoi, schmitt and div2 are **schematic**
transistors with junction areas and wire estimates; signoff's own table calls that view "schematic"
because four of the five blocks are. Corners: tt (1.80 V, 27 C), ss_cold (ss, 1.71 V, -40 C, res and
cap high), ff_hot (ff, 1.89 V, 105 C, res and cap low). model rows are the model's (loutick/model.py)
against the transistors; phase_noise is an estimate.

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

In that run: the trim chose RANGE 10 at tt, 11 at ss_cold and 01 at ff_hot; the model agrees with the
transistors within 0.48 / 0.27 / 1.44% (model_agreement, limit 3%); the phase-noise estimate gives
-87.99 / -90.56 / -85.54 dBc/Hz at 100 kHz from 2 MHz (stretch goal -105, missed; its parts in
doc/design-notes.md, phase noise); mismatch_sigma is 2.94% on its 30 samples (limit 3%, met with little
to spare: the sum of the devices' sensitivities is 2.75%, doc/mismatch.md). CLKOUT at VCTRL 0.8 V,
RANGE 01, tt: 1.360 MHz with the ring extracted. Missed rows (pwrup_settle and the IREF-late rows at
ff_hot, ripple_ratio, one lowend mismatch draw) are in signoff/pending with their attempts. A swing over
100% is CLKOUT's overshoot beyond the rails into 100 fF, (max - min)/VDD of the samples.

The drawn ring alone (`signoff run signoff/ring.toml`, third circuit's ring): **SIGNOFF OPEN**. DRC
(KLayout and Magic) clean, LVS (netgen) match, capacitance extraction (179 fF of wiring in all; 3.29,
2.92 and 4.20 fF on the timing nodes n1, n2 and RING); the layout fault (RING's MIM drawn 1.8 x 1.4 um)
is caught by LVS. Its rows at IRING 350 nA with RING into one switch's gate, extracted: 3.175 MHz at tt,
2.540 at ss_cold, 4.109 at ff_hot, 18 to 22% under the schematic's 3.976, 3.115 and 5.239, outside their
15% windows (open, signoff/pending). Area 55.2 x 40.9 um = 2259 um2.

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

`bash .ci/run` on a clean clone of 8b9c5f1 with an empty HOME: exit 0, **1614 s of wall time** (26.9
minutes, nothing else running), values.csv the same as below in every row and sample. On f040c49: exit
0, 1787 s (29.8 minutes, with a 10-minute model-records run and the datasheet's 18 transients on the
same 8 cores). The
run before it, on 1b1c44d (the same circuit and benches), took 1615 s and exited non-zero: signoff fails a
pending row under which nothing fails, and mismatch_sigma, listed then after a draw of 3.59%, read 2.68%
on that netlist's draw (doc/mismatch.md); the row left signoff/pending and the two runs' values.csv are
the same in every row and sample. pytest: 393 passed. signoff/loutick.toml: **SIGNOFF OPEN**, 31 of 36
rows met and every failing row listed in signoff/pending; faults passed (vtoi_clamp_gate caught by
function_typ, vtoi_string_segment by model_vtoi_slope). signoff/ring.toml: **SIGNOFF PASS** (its layout
fault caught by LVS). Transients: command benches tune 15 / 16 / 15 (tt / ss_cold / ff_hot), supply 10 /
9 / 8, startup 11 / 12 / 11 (each start-up run goes on 15 us past its window, so that settling is judged
against the settled frequency), power 7 (tt), model 11 / 12 / 11 and pnoise 12 / 13 / 10 (each with
their own block runs); plain decks clock 33 (3 + 30 samples), lowend 33, enfall 3 (31 div2 copies each),
modes_rails 12, modes_ripple 9, modes_restart 3; two faults (the clock deck and the model bench at tt);
ring.toml 3. Each command bench trims for itself (no results shared between benches), simulating
f(0.5 V) only where it can change the code; the blocks' equal parallel units are single instances with
mult and m (doc/design-notes.md, numerics). The 30 minutes hold with little to spare, and the 20 aimed
at are not reached.

## Layout of the project

ip/ (blocks and the top cell), layout/ (ring.py draws the ring with gdstk, png.py its picture),
benches/ (plain decks: clock, enfall, modes_restart, modes_rails, modes_ripple, lowend, ring_alone_row;
benches/blocks/ block design decks and the sensitivity script), loutick/ (Python: ngspice runner,
measure, trim, benches, model, modelbench, blockruns, modelrecords, pnoise, datasheet, tables, corners), signoff/ (loutick.toml for the whole clock, ring.toml for the
drawn ring, the locked limits copy, pending), tests/ (pytest; cases/ written by tests/cases/make_cases.py;
faults/ the planted faults), doc/ (design notes, review tables, mismatch, crossings, layout picture),
Makefile, .ci/run.
