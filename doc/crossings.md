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

Every figure below comes from one `make crossings` run on the second circuit as it stands (ip/ at commit
54fd630: the Schmitt's tails on a diode of their own, VBN undecoupled, the floor that copies the switches'
leakage and yields to IRING), 04:44 to 05:04 UTC on 2026-12-26, **1212 s of wall time** with 3 jobs at once
beside three other designers' simulations on the same 8 cores (about 6 further ngspice runs). In that run
ring_alone and schmitt_ring failed their window measures at every crossing but ff_hot_lowv (a ring under
about 1.5 MHz had too few rises in the decks' windows); the decks' windows were lengthened (ring_alone: a
30 us run, ten periods from the third rise after 5 us; schmitt_ring: 30 us at 40 nA) and those two decks
rerun at the seven crossings (`python3 benches/blocks/crossings.py --benches ring_alone,schmitt_ring`,
193 s), which exited 0. The table is typed from build/crossings/summary.txt and the decks' run.log files
(`python3 benches/blocks/crossings.py --report`); every figure is schematic (the ring too).

| crossing | tune: code, f_lo / f_hi (MHz), kvco (MHz/V), duty (%), V0 (V) | ring_alone pushing 60 / 120 / 300 nA | ring alone f at 1.80 V (MHz), 120 / 300 nA | schmitt_ring: CK rises and falls a ring period at 40 / 180 nA; Schmitt current; parked | div2_clock: ratio, CLKOUT duty, runts |
|---|---|---|---|---|---|
| ss_hot | 2, 0.309 / 4.953, 5.77 to 10.49, 49.96 to 49.99, 0.519 | 0.63 / 0.27 / 1.39% | 1.417 / 3.187 | 1 and 1 / 1 and 1; 0.15 / 0.57 uA; parked CK 1.71 V | 1.99997 to 2.00003, duty 49.96 to 49.99%, runts 0 |
| ff_cold | 2, 0.000 / 6.595, 9.71 to 13.22, 49.93 to 49.97, 0.574 | 0.81 / 0.21 / 4.10% | 1.617 / 3.832 | 1 and 1 / 1 and 1; 0.15 / 0.57 uA; parked CK 1.89 V | 1.99984 to 2.00016, duty 49.91 to 49.98%, runts 0 |
| ff_hot_lowv | 0, 0.557 / 4.589, 5.89 to 7.26, 49.95 to 49.99, 0.449 | 0.78 / 0.63 / 0.35% | 2.958 / 6.319 | 1 and 1 / 1 and 1; 0.33 / 0.86 uA; parked CK 1.71 V | 2.00000 to 2.00000, duty 49.96 to 49.99%, runts 0 |
| tt_cold | 2, 0.000 / 5.403, 8.24 to 12.57, 49.91 to 49.97, 0.626 | 0.72 / 3.33 / 17.71% | 1.188 / 3.043 | 1 and 1 / 1 and 1; 0.11 / 0.44 uA; parked CK 1.80 V | 2.00000 to 2.00000, duty 49.90 to 49.97%, runts 0 |
| tt_hot | 2, 0.545 / 6.120, 7.62 to 10.00, 49.98 to 49.99, 0.460 | 0.71 / 0.52 / 0.10% | 2.015 / 4.412 | 1 and 1 / 1 and 1; 0.23 / 0.70 uA; parked CK 1.80 V | 1.99986 to 2.00014, duty 49.97 to 49.99%, runts 0 |
| ss_cold_rclow | 1, 0.000 / 4.898, 9.54 to 23.16, 49.87 to 49.97, 0.651 | 12.40 / 20.18 / 14.07% | 1.497 / 4.195 | 1 and 1 / 1 and 1; 0.09 / 0.37 uA; parked CK 1.71 V | 1.99989 to 2.00010, duty 49.86 to 49.97%, runts 0 |
| ff_hot_rchigh | 2, 0.630 / 5.492, 7.14 to 8.59, 49.95 to 49.99, 0.436 | 0.83 / 0.70 / 0.42% | 2.046 / 4.407 | 1 and 1 / 1 and 1; 0.38 / 0.92 uA; parked CK 1.89 V | 1.99996 to 2.00004, duty 49.97 to 49.99%, runts 0 |

**Verdicts.** tune meets every specification limit and every project margin at six crossings. At
**ss_cold_rclow** it misses kvco_max (**23.16 MHz/V** against 16, margin 14.4) and the V0 window (**0.651 V**
against 0.64): both come from the sweep's point at VCTRL 0.70 V (code 01), which read 0 MHz because its first
CLKOUT edge came at 6.70 us, 6.2 us after EN (build/runs/tune_ss_cold_rclow/tune_07.dat), while the 0.65 V
point started at 1.75 us and ran at 0.383 MHz and the 0.75 V point started at 0.93 us (1.158 MHz). The
clock near its 1 MHz point at that crossing is slow to start, not slow to run: a start-up miss (R13's
startup_edge at 1 us) at a crossing. The startup bench at ss_cold_rclow is recorded under "Start-up at
ss_cold_rclow" below. It stands in signoff/pending (crossing_ss_cold_rclow_start) for the third circuit,
whose ring replaces this stage.

ring_alone's supply pushing, held to the ring's share of the specification's 12%, misses at the two cold
crossings as before: **17.71% at tt_cold** and **14.07% at ss_cold_rclow** at 300 nA (**20.18%** at 120 nA
at ss_cold_rclow, 12.40% at 60 nA), and 4.10% at ff_cold (300 nA) is within this circuit's 6% ring share but over the 3% that the plan now gives the ring. The
whole clock's supply_pushing at those crossings on this circuit (supply bench, `python3 -m loutick.benches
supply --corner C`, schematic ring): 18.33% at tt_cold and 13.21% at ss_cold_rclow against 12%
(doc/design-notes.md, ring, supply pushing when cold). The cause and the eight attempts are in the design
notes; signoff/pending lists ring_pushing_share and crossing_supply_pushing.

Everything else holds: the Schmitt gives one CK rise and one CK fall per ring period at 40 and 180 nA and
holds CK high while parked at every crossing (its current 0.09 to 0.38 uA at 40 nA and 0.37 to 0.92 uA at
180 nA, the replica four ring stages wide); div2 divides by 2.0000 within 0.0002 with no runt and CLKOUT duty
49.86 to 49.99%; vtoi_dc runs at every crossing. At ff_cold and tt_cold f_lo reads 0 (fewer than two CLKOUT
rises at 0.5 V), which meets range_low; the lowend rows judge that the clock still runs at the lowest tuned
current.

## Start-up at ss_cold_rclow

`python3 -m loutick.benches startup --corner ss_cold_rclow` (the startup bench outside signoff, schematic ring,
05:05 to 05:13 UTC): trim code 01, VCTRL 0.7315 V for 0.9936 MHz; first_edge_us 0.4936, settle_err_pct
0.0248, pwrup_edge_us 0.8733, pwrup_settle_pct 0.0448, irefl_edge_us **2.4467** (the irefl rows' known miss,
listed), irefl_settle_pct 1.3823. At the 1 MHz point this crossing starts within the startup rows' limits;
the late start belongs to VCTRL 0.70 V (about 0.75 MHz, under the tuning range's bottom at this code), where
the tune run shows the first CLKOUT edge 6.2 us after EN. Not traced further on this ring (the third circuit
replaces its stage); kept in signoff/pending as crossing_ss_cold_rclow_start, so that the third circuit's
crossings run shows the start below the 1 MHz point too.

## What was not run

- Not part of the crossings: the power, clock (swing), enfall and modes benches, mismatch, and extracted
  views; the startup bench at ss_cold_rclow only (above); the whole clock's supply bench at tt_cold and
  ss_cold_rclow only (quoted above from the design notes, same circuit).
- The model's records (`make model-records`, model figures on the extracted ring) ran at all ten conditions
  after the change in doc/design-notes.md (model, the records' stop traced); they are model figures and are
  not crossings runs.
