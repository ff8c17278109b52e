# loutick

loutick is a microwatt voltage-controlled clock IP on SKY130: 1 to 4 MHz at 50% duty into 100 fF from
under 9 uA, for clocking a DC-DC converter in light-load mode. VCTRL (0.5 to 1.1 V, a MOS gate only)
sets the frequency, a 2-bit RANGE code trims the range, EN starts the clock at once and stops it only
after a whole last high pulse. It is hand-written SPICE on sky130_fd_pr nfet_01v8, pfet_01v8,
res_high_po and cap_mim_m3_1, in five blocks:

```
 IREF ─► bias ──VCASP──► vtoi ◄── VCTRL, RANGE1:0
          └──IFLOOR──┐     │IRING
                     ▼     ▼
                     ring ──RING──► schmitt ──CK──► div2 ──► CLKOUT
                     ▲  └─VBP,VBN──┘                 │
                     └──────────── ENQ ◄─────────────┘◄── EN
```

- **bias** (ip/bias.spice): IREF (1 uA) into an NMOS diode; VCASP for vtoi's cascode, and a floor
  current IFLOOR (about 0.4 nA) that keeps the ring turning below the tuning intercept. Always on.
- **vtoi** (ip/vtoi.spice): source-degenerated NMOS follower over res_high_po, a PMOS diode with a
  low-voltage cascode, and an output mirror of 5, 7, 10 or 14 units chosen by RANGE. Always on.
- **ring** (ip/ring.spice): three current-starved stages at twice the output frequency, the first a
  NAND with EN's latched copy. Its supply rejection: every head carries three times its tail's current,
  so both trip points sit near VDD - |Vtp| and the slow, tail-limited edge hardly sees VDD.
- **schmitt** (ip/schmitt.spice): a replica of a ring stage with a switched hysteresis tail, a stage
  that trips near VDD - |Vtp| as the ring does, a current-limited taper and an unstarved output.
- **div2** (ip/div2.spice): a master-slave toggle divider with its own non-overlapping phases, an
  asynchronous reset, an EN latch open only while master and slave are both low, and the CLKOUT driver.

ip/loutick.spice only wires the five blocks. The plan, ports and budgets are summarised in the block
files' headers; design failures met on the way are in docs/design-notes.md, and the design review's
findings with what covers each in docs/review.md.

## Results

From `signoff run signoff/loutick.toml` (spec/table.md under build/signoff/loutick), every block on
schematic transistors with junction areas and estimated wire loads. Each figure is the row's worst over
the corners it is judged at (tt: 1.80 V, 27 C; ss_cold: ss, 1.71 V, -40 C, res and cap high; ff_hot: ff,
1.89 V, 105 C, res and cap low); the corner is named.

RESULTS_TABLE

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

ip/ (blocks and the top cell), benches/ (plain decks: clock.sp, enfall.sp; benches/blocks/ block design
decks), loutick/ (Python: ngspice runner, measure, trim, benches, tables, corners), signoff/
(configuration, the locked limits copy, pending), tests/ (pytest; cases/ are written by
tests/cases/make_cases.py), docs/ (design notes, review table), doc/ (second review of the plan),
Makefile, .ci/run.
