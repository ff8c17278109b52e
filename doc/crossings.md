# loutick — the crossings, run once outside CI

The specification asks that, before the corners count as closed, each block's shortest design deck and the
whole clock's tune bench run once at the crossings that its ranges allow beside the three signoff corners
(tt, ss_cold, ff_hot). This file holds what those runs printed. Every figure is **schematic** (the five blocks
of ip/ on sky130_fd_pr transistors, no extraction) and names its run.

## The crossings and the runs

| crossing | process | VDD | temperature | res and cap |
|---|---|---|---|---|
| ss_hot | ss | 1.71 V | 105 C | high |
| ff_cold | ff | 1.89 V | -40 C | low |
| ff_hot_lowv | ff | 1.71 V | 105 C | low |
| tt_cold | tt | 1.80 V | -40 C | typical |
| tt_hot | tt | 1.80 V | 105 C | typical |
| ss_cold_rclow | ss | 1.71 V | -40 C | low |
| ff_hot_rchigh | ff | 1.89 V | 105 C | high |

The keys are those of loutick/corners.py. `make crossings` (benches/blocks/crossings.py) runs at each crossing:

- `tune --corner C` stands for `python3 -m loutick.benches tune --corner C` (run folder build/runs/tune_C/).
  The bench trims RANGE by the project's rule (loutick/trim.py) and then sweeps VCTRL from 0.5 to 1.1 V in
  13 whole-clock transients. The 0.5 V point and the sweep below 0.7 V read CLKOUT from 5.5 to 13.5 us, and
  the others from 2.5 to 7 us.
- `run.sh D.sp C` stands for `bash benches/blocks/run.sh benches/blocks/D.sp C` (run folder
  build/blocks/D_C/, whose run.log holds everything the deck printed). The decks are vtoi_dc (bias and vtoi:
  IRING against VCTRL at each code, into a replica of the ring's diode), ring_alone (the ring on an ideal
  IRING of 60, 120 and 300 nA at VDD 1.71, 1.80 and 1.89 V), schmitt_ring (the Schmitt on the real ring at
  IRING 40 and 180 nA, then parked), and div2_clock (five divider copies at CK 8 and 2 MHz, CK duty 35, 50 and
  65 %). bias has no deck of its own. It runs inside vtoi_dc, which takes VCASP and VREF from it.

No more than 3 ngspice runs go at once, and each job runs its simulations in turn. Every job's output is
kept in build/crossings/JOB_C.out. build/crossings/summary.txt gathers the figures and checks the tune
figures against the limits below. `python3 benches/blocks/crossings.py --report` rebuilds that summary
without running anything.

## Limits

- tune, from the specification: f_lo_mhz (VCTRL 0.5 V) <= 1.0 MHz, f_hi_mhz (1.1 V) >= 4.0 MHz, kvco_min >=
  2 MHz/V, kvco_max <= 16 MHz/V, duty 48 to 52 % at the sweep points within 1 to 4 MHz. The project's 10 %
  margins: f_lo <= 0.9 MHz, f_hi >= 4.4 MHz, kvco_max <= 14.4 MHz/V, and the intercept V0 within 0.42 to
  0.64 V. Each verdict cell gives the specification's verdict first and then the margin's.
- Block decks: whether each deck runs and what it prints. ring_alone's supply pushing, (max - min)/f(1.80 V)
  over 1.71 to 1.89 V, is held to the ring's 6 % share of the specification's 12 % (the share that
  signoff/pending's ring_pushing_share row uses). The 12 % itself belongs to the whole clock's supply bench,
  which these runs do not include. schmitt_ring must give one CK rise and one CK fall per ring period, and it
  must hold CK high while EN is low. div2_clock must divide by exactly 2 in every period, with no runt and
  with CLKOUT duty within the specification's 48 to 52 %.
- Verdicts are met, **missed** or not run. "not run" marks a figure that the deck did not measure at that
  crossing, for the reason given in its cell. A row marked "printed" has no limit and is there to be read.

## Summary

**Not rerun on the present circuit.** Two changes came after this run: the Schmitt's tails on a diode of
their own with VBN no longer decoupled (restart, R15), and the floor current that copies the switches'
leakage and yields to IRING (VCTRL at 0 V, R6). ring_alone and div2_clock hold neither changed block;
vtoi_dc (with bias) and schmitt_ring (with the Schmitt) do, and were not rerun, nor was the tune bench. The whole clock's supply pushing at tt_cold, ss_cold_rclow, ss_cold and tt was
rerun with the Schmitt's own bias (design notes, ring, supply pushing when cold: 18.33, 13.21, 5.48 and
4.26%, schematic ring).

Every figure below comes from one `make crossings` run of the earlier circuit (the Schmitt's replica four
stages wide, the timing MIMs to VDD, VBN decoupled by 8 NMOS units), 13:36 to 15:10 UTC on 2026-12-25:
**5655 s (94 min) of wall time**, beside other simulations on the same 8 cores. It exited non-zero for
the ring_alone and schmitt_ring jobs named under "What was not run" (failed window measures, not failed
blocks). The tune figures are from build/crossings/summary.txt (`python3 benches/blocks/crossings.py
--report`), every one schematic.

| crossing | tune: code, f_lo / f_hi (MHz), kvco (MHz/V), duty (%), V0 (V) | tune | vtoi_dc | ring_alone pushing (120 / 300 nA) | schmitt_ring (180 nA) | div2_clock |
|---|---|---|---|---|---|---|
| ss_hot | 10, 0.326 / 5.027, 5.73 to 10.57, 49.89 to 49.94, 0.516 | met | runs | not measured / 1.38% | one CK edge each way a period; 0.36 uA | met |
| ff_cold | 10, 0 / 6.655, 10.27 to 13.35, 49.87 to 49.92, 0.572 | met | runs | 0.21 / 4.08% | one each way; 0.36 uA | met |
| ff_hot_lowv | 00, 0.523 / 4.624, 5.89 to 7.28, 49.93 to 49.98, 0.447 | met | runs | 0.63 / 0.35% (60 nA 0.78%) | one each way; 0.66 uA | met |
| tt_cold | 10, 0 / 5.449, 8.38 to 12.57, 49.87 to 49.91, 0.624 | met | runs | not measured / **17.68%** | one each way; 0.23 uA | met |
| tt_hot | 10, 0.582 / 6.185, 7.55 to 9.97, 49.93 to 49.96, 0.456 | met | runs | 0.53 / 0.12% | one each way; 0.49 uA | met |
| ss_cold_rclow | 01, 0 / 4.884, 8.64 to 11.11, 49.87 to 49.97, 0.634 | met | runs | not measured / **14.10%** | one each way; 0.19 uA | met |
| ff_hot_rchigh | 10, 0.668 / 5.558, 7.04 to 9.07, 49.92 to 49.96, 0.431 | met | runs | 0.70 / 0.40% | one each way; 0.71 uA | met |

"met" for tune means every specification limit and every project margin (f_lo <= 0.9 MHz, f_hi >= 4.4
MHz, kvco_max <= 14.4 MHz/V, V0 in 0.42 to 0.64 V). The tune bench meets them all at the seven
crossings. The thinnest: V0 0.634 V at ss_cold_rclow and 0.624 V at tt_cold against 0.64, 0.431 V at
ff_hot_rchigh against 0.42; kvco_max 13.35 MHz/V at ff_cold against 14.4. A f_lo of 0 is a clock that
makes fewer than two CLKOUT rises in the window at 0.5 V; the trim counts it as 0 MHz, which meets
range_low (the lowend rows judge that the clock still runs at the lowest tuned current).

**The misses: the ring's supply rejection at the two cold crossings.** ring_alone at 300 nA pushes
17.68% at tt_cold and 14.10% at ss_cold_rclow over 1.71 to 1.89 V, against the ring's 6% share. The
ring's DC behaviour did not change in this circuit (the timing MIMs' plate and VBN's decoupling move no
operating point), so the cause found on the previous run holds: at 300 nA and 1.80 V the ring swings
almost from rail to rail there, so its trips no longer sit near VDD - |Vtp|, and f falls as VDD rises.
The whole clock's supply_pushing at those crossings, rerun on this circuit after its unit groups became
single instances (supply bench, `python3 -m loutick.benches supply --corner C`, schematic ring, outside
signoff): **19.26% at tt_cold** (code 10, VCTRL 0.8202 V: 2.2068 / 1.9985 / 1.8219 MHz at 1.71 / 1.80 /
1.89 V) and **12.60% at ss_cold_rclow** (code 01, 0.8426 V: 2.0765 / 1.9993 / 1.8245 MHz) against 12%;
the previous circuit gave 19.18% and 14.41%. f falls as VDD rises at both, as the ring alone does. Both stand in signoff/pending (crossing_supply_pushing).

Other observations (none is a miss): at the three cold crossings the clock stalls at the low end of
VCTRL (f_lo 0), as before; the Schmitt's supply current at IRING 180 nA runs 0.19 to 0.71 uA (its
replica A is four ring stages wide now, about twice the previous 0.12 to 0.88 uA at the cold end); div2
divides by exactly 2 with no runt and CLKOUT duty 49.87 to 49.98% at every crossing.

## What was not run, and why

- **ring_alone at 60 nA** (every crossing but ff_hot_lowv), and at **120 nA** at ss_hot and tt_cold (every
  supply) and at ss_cold_rclow (1.89 V): the deck reads its ring period between the 6th and the 16th RING
  rise, both before 12 us. A ring under about 1.5 MHz has no 16th rise by then, so ngspice's `meas` fails.
  The window fails, not the ring: at each of these crossings the deck measured the ring running at
  300 nA.
- **schmitt_ring at 40 nA** (every crossing but ff_hot_lowv): the deck reads 8 ring periods after 6 us within
  a 16 us run. At these crossings the ring at 40 nA makes fewer than 9 rises in that window (under about
  0.9 MHz), and the deck prints ring_period_failed_40n = 1. The deck's comment expects the ring near 2 MHz
  at 40 nA (1.3 MHz at ss_cold). The Schmitt was judged at 180 nA and parked at both currents.
- These failed `meas` lines leave "Error:" lines in the run's log, and benches/blocks/run.sh exits 1 when it
  sees them. For that reason `make crossings` exits non-zero (the ring_alone and schmitt_ring jobs
  at the crossings above), although ngspice completed every run. The figures in the tables come from each
  run.log.
- Not part of the crossings: the startup, power, clock (swing), enfall and modes benches, mismatch, and
  extracted views. The supply bench was run at tt_cold and ss_cold_rclow only (above).

## How the figures were made, and the wall time

`make crossings` (benches/blocks/crossings.py, at most 3 jobs at once; the tune bench now runs up to 2
transients side by side) ran once on this circuit, 13:36 to 15:10 UTC: 5655 s of wall time, beside a
`signoff run` and other simulations on the same machine. Each tune bench took 767 to 1383 s and each
div2_clock run 843 to 1257 s. Every job's printed figures are in build/crossings/JOB.out and
build/crossings/summary.txt (not committed: build output); the table in the summary above was typed
from that summary. The previous circuit's per-crossing tables (before the Schmitt, MIM and VBN changes)
were removed with this run; its supply-bench figures at the cold crossings are quoted above as such.
