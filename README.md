# loutick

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

From `signoff run signoff/loutick.toml` (spec/table.md under build/signoff/loutick), every block on
schematic transistors with junction areas and estimated wire loads. Each figure is the row's worst over
the corners it is judged at (tt: 1.80 V, 27 C; ss_cold: ss, 1.71 V, -40 C, res and cap high; ff_hot: ff,
1.89 V, 105 C, res and cap low); the corner is named.

| row | limit | worst | unit | at | bench | view | status |
|---|---|---|---|---|---|---|---|
| function_typ | at least 1, at most 4 | 2.1394 | MHz | tt | clock | schematic | met |
| function_swing | at least 90 | 100.33 | % | ff_hot | clock | schematic | met |
| range_low | at most 1 | 0.9554 | MHz | ff_hot | tune | schematic | met |
| range_high | at least 4 | 4.6051 | MHz | tt | tune | schematic | met |
| trim_code | at least 0, at most 3 | 3 |  | ss_cold | tune | schematic | met (stretch) |
| kvco_min | at least 2 | 6.238 | MHz/V | tt | tune | schematic | met |
| kvco_max | at most 16 | 11.237 | MHz/V | ss_cold | tune | schematic | met |
| duty_min | at least 48 | 49.85 | % | ss_cold | tune | schematic | met |
| duty_max | at most 52 | 49.984 | % | ff_hot | tune | schematic | met |
| supply_pushing | at most 12 | 5.05 | % | ss_cold | supply | schematic | met |
| startup_edge | at most 1 | 0.8325 | us | ff_hot | startup | schematic | met |
| startup_settle | at most 2 | 1.672 | % | ff_hot | startup | schematic | met |
| idd | at most 9 | 5.2902 | uA | tt | power | schematic | met |
| mismatch_sigma | at most 0.03 | 0.032741 |  | tt, sigma/mean of 30 samples | clock (30 samples) | schematic | missed |
| model_agreement | at most 3 | - | % | - | model (not built) | - | not measured |
| phase_noise | at most -105 | - | dBc/Hz | - | pnoise (not built) | - | not measured (stretch) |
| enfall_pulse | at least 0.45 | 0.4986 |  | ss_cold | enfall (project row) | schematic | met |
| enfall_quiet | at most 10 | 0.253 | % | ff_hot | enfall (project row) | schematic | met |

The trim (loutick/trim.py) chose RANGE 01 at tt, 11 at ss_cold and 00 at ff_hot; the tuning line's
intercept V0 (tune bench, v0_v) was 0.505, 0.577 and 0.382 V. A swing over 100% is CLKOUT's overshoot
beyond the rails into 100 fF, (max - min)/VDD of the samples. enfall_pulse and enfall_quiet are the
project's own rows (signoff/loutick.toml, doc/design_review.rst).

Rows not met and parts not built yet are in signoff/pending, which CI prints.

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

## Layout of the project

ip/ (blocks and the top cell), layout/ (ring.py draws the ring with gdstk, png.py its picture),
benches/ (plain decks: clock, enfall, modes_restart, modes_rails, modes_ripple, lowend, ring_alone_row;
benches/blocks/ block design decks and the sensitivity script), loutick/ (Python: ngspice runner,
measure, trim, benches, tables, corners), signoff/ (loutick.toml for the whole clock, ring.toml for the
drawn ring, the locked limits copy, pending), tests/ (pytest; cases/ written by tests/cases/make_cases.py;
faults/ the planted faults), doc/ (design notes, review tables, mismatch, crossings, layout picture),
Makefile, .ci/run.
