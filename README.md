# loutick

The integrator's datasheet: [doc/datasheet.md](doc/datasheet.md).

loutick is a microwatt voltage-controlled clock IP on SKY130: 1 to 4 MHz at 50% duty into 100 fF from
under 9 uA, for clocking a DC-DC converter in light-load mode. VCTRL (0.5 to 1.1 V, a MOS gate only)
sets the frequency, a 2-bit RANGE code trims the range, EN starts the clock at once and stops it only
after a whole last high pulse. It is hand-written SPICE on sky130_fd_pr nfet_01v8, pfet_01v8,
res_high_po and cap_mim_m3_1, in five blocks:

```
 IREF ─► bias ──VCASP, VREF──► vtoi ◄── VCTRL, RANGE1:0 ; SU (ring's start-up pull)
          └──IFLOOR──┐     ┌─────┘IRING
                     ▼     ▼
                     ring ──RING──► schmitt ──CK──► div2 ──► CLKOUT
                     ▲  └─VBP,VBN──┘                 │
                     └──────────── ENQ ◄─────────────┘◄── EN
```

- **bias** (ip/bias.spice): IREF (1 uA) into an NMOS diode; VCASP for vtoi's cascodes, VREF (the
  diode's gate) for vtoi's clamp, and a floor current IFLOOR (about 0.4 nA) that keeps the ring turning
  below the tuning intercept. Always on.
- **vtoi** (ip/vtoi.spice): source-degenerated NMOS follower over res_high_po, a PMOS diode of 8 equal
  units under low-voltage cascodes, and an output mirror of 8, 12, 18 or 27 units chosen by RANGE
  (steps of x1.5); I1 clamped by a copy of the IREF diode, so VCTRL at VDD keeps the clock running;
  4.2 pF of NMOS gate on its output, VBN, so that a restart's first pulses run at the settled period.
  Always on.
- **ring** (ip/ring.spice, drawn: layout/ring.py): three current-starved stages at twice the output
  frequency, the first a NAND with EN's latched copy, a 4-unit NMOS diode, and a start-up pull that
  brings the bias gates to their levels while the supply comes up. Its supply rejection: every head can
  carry three times its tail's current, so both trip points sit near VDD - |Vtp| and the slow,
  tail-limited edge hardly sees VDD; its timing MIMs return to VDD, so that a node keeps its distance
  to the trips when VDD ripples.
- **schmitt** (ip/schmitt.spice): a replica of a ring stage, four stages wide so that a mismatch draw
  cannot put its trip above the ring's narrow swing, with a switched hysteresis tail, a stage
  that trips near VDD - |Vtp| as the ring does, a current-limited taper and an unstarved output.
- **div2** (ip/div2.spice): a master-slave toggle divider with its own non-overlapping phases, an
  asynchronous reset, an EN latch open only while master and slave are both low, and the CLKOUT driver.

ip/loutick.spice only wires the five blocks. Design failures met on the way are in doc/design-notes.md,
the design reviews' findings with what covers each in doc/review.md, the mismatch budget in
doc/mismatch.md and the crossings in doc/crossings.md. The ring's layout:

![ring layout](doc/ring_layout.png)

## Results

From `signoff run signoff/loutick.toml` on this commit's circuit (run folder build/signoff/loutick,
spec/table.md and spec/values.csv; the CI run on a clean clone gives the same figures, fixed seeds). In
every whole-clock row the **ring is extracted** (layout/ring.py, Magic's capacitance extraction) and
bias, vtoi, schmitt and div2 are **schematic** transistors with junction areas and wire estimates;
signoff's table calls that view "schematic" because four of the five blocks are. Each figure is the
row's worst over the corners it is judged at (tt: 1.80 V, 27 C; ss_cold: ss, 1.71 V, -40 C, res and cap
high; ff_hot: ff, 1.89 V, 105 C, res and cap low); the corner is named. The rows from enfall_pulse on are the
project's own (signoff/loutick.toml: EN fall, power-up, modes, lowend and margin rows).

<!-- BEGIN electrical characteristics: written by `python3 -m loutick.datasheet table`; do not edit by hand -->
<!-- END electrical characteristics -->

phase_noise (a stretch row, goal -105 dBc/Hz) is an estimate from .noise densities and a simulated
ISF (loutick/pnoise.py): L(100 kHz) at 2 MHz -87.8 / -91.0 / -85.7 dBc/Hz at tt / ss_cold / ff_hot, ring
extracted (`signoff sim signoff/loutick.toml pnoise --corner C`, not yet from a whole signoff run;
its parts in doc/design-notes.md, phase noise). The trim (loutick/trim.py)
chose RANGE 10 at tt, 11 at ss_cold and 01 at ff_hot; the tuning line's intercept V0 (tune bench,
v0_v) was 0.549, 0.608 and 0.443 V. Per corner (tt / ss_cold / ff_hot): ripple_ratio 3.78 / 0.26 /
12.10 (static change for +-30 mV 0.33 / 1.55 / 0.09%, spread under ripple 1.23 / 0.40 / 1.13%);
restart_pulse 0.475 / 0.490 / 0.457; pwrup_settle 0.58 / 0.73 / 8.27%; lowend CK edges 12 / 6 / 26.
CLKOUT at VCTRL 0.8 V, RANGE 01, tt: 1.375 MHz with the ring extracted, 1.513 MHz with its schematic
(`signoff sim signoff/loutick.toml clock --corner tt --schematic --samples 0`). A swing over 100% is
CLKOUT's overshoot beyond the rails into 100 fF, (max - min)/VDD of the samples.

The drawn ring alone (`signoff run signoff/ring.toml`): **SIGNOFF PASS**. DRC (KLayout and Magic), LVS
(netgen, 46 devices), capacitance extraction (156 fF of wiring) and its rows at IRING 350 nA with RING
into the Schmitt, extracted: 3.304 MHz at tt, 2.508 at ss_cold, 5.968 at ff_hot (schematic 3.646,
2.858, 6.575); the layout fault (a timing MIM drawn 3.0 x 2.4 um) is caught by LVS. Area 51.0 x 34.2 um
= 1748 um2.

Rows missed and parts not built yet are in signoff/pending, with their figures, attempts and reasons;
CI prints it. CI's wall time and verdicts are under "CI" below.

## Set-up and the two commands

The project needs ngspice, the SKY130 kit under `$PDK_ROOT` (sky130A), Python 3 with numpy, scipy,
matplotlib and pytest, GNU make, and **signoff**, the project's sign-off tool, on the PATH. On a fresh
machine with those tools:

    make clock      # the main job: the whole clock at the typical corner, printing f, duty and idd
    bash .ci/run    # installs the Python packages and make if missing, builds, then `make test`

`make test` runs the pytest tests of the measurement code (tests/), then `signoff run` on each
configuration in signoff/, then prints signoff/pending. Only a last line of **SIGNOFF PASS** from
`signoff run` is signed off; SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

While designing: `signoff sim signoff/loutick.toml BENCH --corner tt` runs one bench at one corner;
`python3 -m loutick.benches BENCH --corner C` runs a command bench outside signoff; block design decks
run with `bash benches/blocks/run.sh benches/blocks/DECK.sp CORNER`; `make tables` builds the gm/ID and
delay tables (build/tables/) that the sizes were read from.

## CI

`bash .ci/run` on a clean clone with an empty HOME (commit 4d9bb0f, the circuit of this commit): 49.5
minutes of wall time (310 CPU-minutes on 8 cores). signoff/loutick.toml: **SIGNOFF OPEN**, every
failing row listed in signoff/pending, faults passed (vtoi_clamp_gate caught by function_typ). That run
failed on signoff/ring.toml's three ring rows: their windows were centred on the ring's schematic
frequency with the earlier one-stage Schmitt replica on RING; recentred on the schematic run with the
current Schmitt (3.646, 2.858, 6.575 MHz), `signoff run signoff/ring.toml` gives SIGNOFF PASS. CI's wall
time is over the 30 minutes aimed at (signoff/pending, ci_wall_time): about 110 whole-clock transients
of 1.5 to 3 minutes each on one core, the command benches' share cut by trimming once a corner and
running independent transients side by side.

## Layout of the project

ip/ (blocks and the top cell), layout/ (ring.py draws the ring with gdstk, png.py its picture),
benches/ (plain decks: clock, enfall, modes_restart, modes_rails, modes_ripple, lowend, ring_alone_row;
benches/blocks/ block design decks and the sensitivity script), loutick/ (Python: ngspice runner,
measure, trim, benches, pnoise, tables, corners), signoff/ (loutick.toml for the whole clock, ring.toml for the
drawn ring, the locked limits copy, pending), tests/ (pytest; cases/ written by tests/cases/make_cases.py;
faults/ the planted faults), doc/ (design notes, review tables, mismatch, crossings, layout picture),
Makefile, .ci/run.
