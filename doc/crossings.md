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

- `tune --corner C` stands for `python3 -m loutick.benches tune --corner C --ring build/extracted/ring.spice`
  (run folder build/runs/tune_C/): the whole clock as signed off, the drawn ring extracted and the other
  four blocks schematic.
  The bench trims RANGE by the project's rule (loutick/trim.py) and then sweeps VCTRL from 0.5 to 1.1 V in
  13 whole-clock transients. The 0.5 V point and the sweep below 0.7 V read CLKOUT from 5.5 to 13.5 us, and
  the others from 2.5 to 7 us.
- `run.sh D.sp C` stands for `bash benches/blocks/run.sh benches/blocks/D.sp C` (run folder
  build/blocks/D_C/, whose run.log holds everything the deck printed). The decks are vtoi_dc (bias and vtoi:
  IRING against VCTRL at each code, into a replica of the ring's diode), ring_alone (the ring on an ideal
  IRING of 120 and 300 nA at VDD 1.71, 1.80 and 1.89 V), schmitt_ring (the Schmitt on the real ring at
  IRING 40 and 700 nA, then parked), and div2_clock (five divider copies at CK 8 and 2 MHz, CK duty 35, 50 and
  65 %). bias has no deck of its own. It runs inside vtoi_dc, which takes VCASP from it.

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
  over 1.71 to 1.89 V, is held to the ring's 3 % share of the specification's 12 % (the plan's share for the third
  circuit's ring). The 12 % itself belongs to the whole clock's supply bench,
  which these runs do not include. schmitt_ring must give one CK rise and one CK fall per ring period, and it
  must hold CK high while EN is low. div2_clock must divide by exactly 2 in every period, with no runt and
  with CLKOUT duty within the specification's 48 to 52 %.
- Verdicts are met, **missed** or not run. "not run" marks a figure that the deck did not measure at that
  crossing, for the reason given in its cell. A row marked "printed" has no limit and is there to be read.

## Summary

Every figure below comes from one `make crossings` run on the third circuit (ip/ and layout/ at commit
b69309e of the integration: the VDD-referred ring, drawn; the Schmitt with its RING-low detector; vtoi
with its limit, steered groups and 8 x 80 um string; the floor without leakage copies), 06:16 to 06:49 UTC
on 2026-12-26: **1954 s of wall time** with 3 jobs at once beside a whole `signoff run` and two other
simulations on the same 8 cores. It exited 0. The table is typed from build/crossings/summary.txt
(`python3 benches/blocks/crossings.py --report`) and the decks' run.log files; the tune figures are the
whole clock with the ring extracted, the block decks schematic.

| crossing | tune: code, f_lo / f_hi (MHz), kvco (MHz/V), duty (%), V0 (V) | ring_alone pushing 120 / 300 nA | ring alone f at 1.80 V (MHz), 120 / 300 nA | schmitt_ring: CK rises and falls a ring period at 40 / 700 nA; CK 10-90% edges; Schmitt current | div2_clock: ratio, CLKOUT duty, runts |
|---|---|---|---|---|---|
| ss_hot | 3, 0.409 / 5.774, 7.26 to 9.78, 49.95 to 49.98, 0.484 | 0.35 / 0.35% | 1.526 / 3.457 | 1 and 1 / 1 and 1; edges up to 2.11 ns; 0.099 / 0.696 uA | 1.99997 to 2.00003, duty 49.96 to 49.99%, runts 0 |
| ff_cold | 2, 0.000 / 5.075, 8.22 to 10.07, 49.92 to 49.97, 0.578 | 0.63 / 0.55% | 1.517 / 3.544 | 1 and 1 / 1 and 1; edges up to 2.12 ns; 0.123 / 0.727 uA | 1.99984 to 2.00016, duty 49.91 to 49.98%, runts 0 |
| ff_hot_lowv | 1, 0.402 / 4.509, 6.39 to 7.38, 49.96 to 49.98, 0.471 | 0.44 / 0.41% | 2.037 / 4.562 | 1 and 1 / 1 and 1; edges up to 2.00 ns; 0.250 / 0.910 uA | 2.00000 to 2.00000, duty 49.96 to 49.99%, runts 0 |
| tt_cold | 3, 0.000 / 5.713, 9.28 to 11.54, 49.91 to 49.98, 0.586 | 0.57 / 0.53% | 1.321 / 3.099 | 1 and 1 / 1 and 1; edges up to 2.23 ns; 0.057 / 0.632 uA | 2.00000 to 2.00000, duty 49.90 to 49.97%, runts 0 |
| tt_hot | 2, 0.408 / 5.102, 7.27 to 8.48, 49.96 to 49.99, 0.478 | 0.40 / 0.38% | 1.765 / 3.978 | 1 and 1 / 1 and 1; edges up to 1.94 ns; 0.201 / 0.832 uA | 1.99986 to 2.00014, duty 49.97 to 49.99%, runts 0 |
| ss_cold_rclow | 2, 0.000 / 4.590, 8.39 to 9.75, 49.88 to 49.96, 0.615 | 0.55 / 0.54% | 1.423 / 3.335 | 1 and 1 / 1 and 1; edges up to 2.76 ns; 0.042 / 0.619 uA | 1.99989 to 2.00010, duty 49.86 to 49.97%, runts 0 |
| ff_hot_rchigh | 2, 0.447 / 4.485, 6.35 to 7.19, 49.96 to 49.99, 0.460 | 0.39 / 0.36% | 1.643 / 3.707 | 1 and 1 / 1 and 1; edges up to 2.29 ns; 0.387 / 0.971 uA | 1.99996 to 2.00004, duty 49.97 to 49.99%, runts 0 |

**Verdicts.** tune meets every specification limit and every project margin at all seven crossings: the
thinnest are f_hi 4.485 MHz at ff_hot_rchigh and 4.509 MHz at ff_hot_lowv against the 4.4 MHz margin,
and V0 0.615 V at ss_cold_rclow against 0.64. At ss_cold_rclow the sweep's 0.70 V point, which started
6.2 us late on the second circuit (crossing_ss_cold_rclow_start), reads 0.826 MHz, and every point from
0.65 V up reads a frequency. ring_alone pushes 0.35 to 0.63% over 1.71 to 1.89 V at every crossing (the
second circuit: 17.71% at tt_cold, 14.07 to 20.18% at ss_cold_rclow), inside the ring's 3% share. The
Schmitt gives one CK rise and one CK fall per ring period at 40 and 700 nA with CK edges of 2.8 ns at most
(limit 5 ns) and holds CK high while parked; its current at 700 nA runs 0.62 to 0.97 uA over the crossings
(the plan's 0.8 uA is a budget at tt). div2 divides by 2.0000 within 0.0002, with no runt and CLKOUT duty
49.86 to 49.99%. f_lo reads 0 at ff_cold, tt_cold and ss_cold_rclow (fewer than two CLKOUT rises at 0.5 V),
which meets range_low; the lowend rows judge that the clock still runs at the lowest tuned current.

## What was not run

- Not part of the crossings: the supply, startup, power, clock (swing), enfall and modes benches, mismatch,
  and the model. tt_cold is now a corner of signoff/loutick.toml, so every signoff row is judged there too.
