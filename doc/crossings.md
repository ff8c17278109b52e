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

Every run in this file read the same ip/ files. Their md5 sums begin: bias a6d2b96c, vtoi 446088b2 (saved at
10:58:15 UTC on 2026-12-25), ring 127e020a (10:54:47), schmitt 0cd93aae, div2 37e26ae7, loutick c5332d03.
**ip/schmitt.spice changed at 11:40:31 UTC, after these runs**: B's tail grew from 2 to 8 units (md5
ec67b9c0). The schmitt_ring, tune and supply figures below are therefore for the earlier Schmitt. They
need `make crossings` once more, run on the current file.

| crossing | tune: code, f_lo / f_hi (MHz), kvco (MHz/V), duty (%), V0 (V) | tune | vtoi_dc | ring_alone | schmitt_ring | div2_clock |
|---|---|---|---|---|---|---|
| ss_hot | 10, 0.348 / 5.297, 6.07 to 10.70, 49.91 to 49.97, 0.512 | met | met | met at 300 nA; 60 and 120 nA not run | met at 180 nA; 40 nA not run | met |
| ff_cold | 01, 0 / 4.618, 7.24 to 9.54, 49.91 to 49.97, 0.582 | met | met | met at 120 and 300 nA; 60 nA not run | met at 180 nA; 40 nA not run | met |
| ff_hot_lowv | 00, 0.570 / 4.972, 6.57 to 7.77, 49.96 to 49.99, 0.440 | met | met | met at all three | met at both | met |
| tt_cold | 10, 0 / 5.910, 8.88 to 13.83, 49.90 to 49.94, 0.623 | met | met | **missed**: 17.66 % at 300 nA; 60 and 120 nA not run | met at 180 nA; 40 nA not run | met |
| tt_hot | 01, 0.438 / 4.538, 6.35 to 7.39, 49.96 to 49.99, 0.466 | met | met | met at 120 and 300 nA; 60 nA not run | met at 180 nA; 40 nA not run | met |
| ss_cold_rclow | 01, 0 / 5.437, 9.40 to 12.37, 49.87 to 49.94, 0.632 | met | met | **missed**: 14.14 % at 300 nA and at least 10.81 % at 120 nA; 60 nA not run | met at 180 nA; 40 nA not run | met |
| ff_hot_rchigh | 10, 0.713 / 5.872, 6.63 to 9.04, 49.95 to 49.98, 0.427 | met | met | met at 120 and 300 nA; 60 nA not run | met at 180 nA; 40 nA not run | met |

The tune bench meets every limit of the specification and every margin of the project at all seven
crossings. Both misses are supply pushing at the two cold crossings. There the ring's supply rejection no
longer holds. That rejection comes from heads at three times their tails, so that both trips sit near
VDD - |Vtp|:

- **ring_alone, tt_cold**: at 300 nA the ring runs 3.380 / 3.040 / 2.843 MHz at 1.71 / 1.80 / 1.89 V, which
  is 17.66 % of pushing against the 6 % share. At 60 and 120 nA the deck measured no frequency.
  (`run.sh ring_alone.sp tt_cold`)
- **ring_alone, ss_cold_rclow**: at 300 nA the ring runs 4.389 / 4.189 / 3.797 MHz, which is 14.14 %. At
  120 nA it runs 1.659 / 1.497 MHz at 1.71 / 1.80 V, at least 10.81 %, and the deck measured no frequency at
  1.89 V. (`run.sh ring_alone.sp ss_cold_rclow`)
- In both cases the frequency falls as VDD rises, and at 300 nA and 1.80 V the ring swings almost from
  rail to rail (0.41 to 1.79 V at tt_cold, 0.47 to 1.78 V at ss_cold_rclow). At the 105 C crossings its low
  level stays at 0.78 V or above, and it pushes 1.38 % or less (`run.sh ring_alone.sp C`).

The whole clock confirms both misses against the specification's own supply_pushing row (at most 12 %):
**19.18 % at tt_cold and 14.41 % at ss_cold_rclow**. These supply bench runs were added to the asked set
because of the ring figures:

| crossing | bench | figure | schematic | limit | verdict | run |
|---|---|---|---|---|---|---|
| tt_cold | supply | f at VCTRL 0.8082 V, code 10, VDD 1.71 / 1.80 / 1.89 V | 2.2077 / 1.9948 / 1.8251 MHz | - | - | `python3 -m loutick.benches supply --corner tt_cold` |
| tt_cold | supply | pushing_pct | 19.182 % | <= 12 | **missed** | `python3 -m loutick.benches supply --corner tt_cold` |
| ss_cold_rclow | supply | f at VCTRL 0.8247 V, code 01, VDD 1.71 / 1.80 / 1.89 V | 2.0815 / 1.9859 / 1.7953 MHz | - | - | `python3 -m loutick.benches supply --corner ss_cold_rclow` |
| ss_cold_rclow | supply | pushing_pct | 14.409 % | <= 12 | **missed** | `python3 -m loutick.benches supply --corner ss_cold_rclow` |

The supply bench trims first and then sets VCTRL for 2 MHz at 1.80 V. Its run folders are
build/runs/supply_C/, with outputs in build/crossings/supply_C.out (wall 340 s at tt_cold and 268 s at
ss_cold_rclow). At the signoff corners the same row reads 5.05 % at ss_cold (README, signoff run).

Other observations (none of them is a miss):

- At the three cold crossings the clock makes fewer than two CLKOUT rises in the 8 us window at the low end
  of VCTRL: at 0.50 to 0.60 V at ss_cold_rclow, and at 0.50 and 0.55 V at ff_cold and tt_cold. At 0.5 V
  vtoi gives only 2.3 nA (ss_cold_rclow, code 01), 6.1 nA (ff_cold, code 01) and 5.6 nA (tt_cold, code 10)
  (`run.sh vtoi_dc.sp C`). The trim rule (loutick/trim.py) counts such a stall as 0 MHz, which meets
  range_low. The tuning line's intercept moves up to 0.632 V at ss_cold_rclow and 0.623 V at tt_cold, close
  to the 0.64 V margin, and kvco_max at tt_cold is 13.83 MHz/V against the 14.4 margin.
- At IRING 180 nA the Schmitt's supply current rises toward fast and hot: 0.120 uA at ss_cold_rclow, 0.123
  at tt_cold, 0.183 at ss_hot, 0.273 at ff_cold, 0.481 at tt_hot, 0.729 at ff_hot_lowv and 0.875 uA at
  ff_hot_rchigh (`run.sh schmitt_ring.sp C`). The idd row is judged at tt only.
- CK's duty from the Schmitt is 63.0 to 79.2 %. div2 uses only CK's rising edges, and CLKOUT stays within 49.86
  to 49.99 % at every crossing.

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
  sees them. For that reason `make crossings` exits non-zero (12 of the 35 jobs: ring_alone and schmitt_ring
  at the crossings above), although ngspice completed every run. The figures in the tables come from each
  run.log.
- Not part of the crossings: the startup, power, clock (swing) and enfall benches, mismatch, and extracted
  views. Only the supply bench was added, at tt_cold and ss_cold_rclow.

## How the figures were made, and the wall time

`make crossings` ran once, from 10:48 to 11:24 UTC: **2173.6 s (36.2 min) of wall time**. It exited 2 (make
reports the driver's exit 1) for the ring_alone and schmitt_ring jobs above. Two things during that run
called for reruns of five tune benches:

- ip/ring.spice and ip/vtoi.spice changed while the run was going (10:54:47 and 10:58:15 UTC). The tune
  benches for ss_hot and ff_hot_lowv had joined ip/ before that. They were rerun with
  `python3 benches/blocks/crossings.py --only ss_hot --benches tune --jobs 1` (535 s) and
  `--only ff_hot_lowv` (450 s). Every deck job started after 10:58:20, so every deck run read the files
  summarised above.
- Something outside the driver sent SIGTERM (exit -15) at 10:58:28 to the tune benches for ff_cold, tt_cold
  and tt_hot. They were rerun with `--only ff_cold --benches tune` (521 s) and `--only tt_cold,tt_hot
  --benches tune` (545 s).

These four reruns overlapped, with no more than 3 ngspice runs going at once. The tune tables below come from
the reruns for those five crossings and from the `make crossings` run for ss_cold_rclow and ff_hot_rchigh.
The build/runs/tune_C/cells.spice of every tune run in this file matches the ip/ files listed in the summary. Each tune bench
takes 450 to 740 s (15 to 19 whole-clock transients) and each div2_clock run 340 to 460 s.

## Tables per crossing


### ss_hot: ss, 1.71 V, 105 C, res and cap high

| bench | figure | schematic | limit (specification; project margin) | verdict | run |
|---|---|---|---|---|---|
| tune | code (f(1.1 V) / f(0.5 V) per code tried: 00: 2.169 / 0.000 MHz; 01: 3.313 / 0.240 MHz; 10: 5.297 / 0.348 MHz) | 10 | 00 to 11 | met | `tune --corner ss_hot` |
| tune | f_lo_mhz | 0.3478 MHz | <= 1.0; <= 0.9 | met; met | `tune --corner ss_hot` |
| tune | f_hi_mhz | 5.2974 MHz | >= 4.0; >= 4.4 | met; met | `tune --corner ss_hot` |
| tune | kvco_min | 6.069 MHz/V | >= 2 | met | `tune --corner ss_hot` |
| tune | kvco_max | 10.705 MHz/V | <= 16; <= 14.4 | met; met | `tune --corner ss_hot` |
| tune | duty_min_pct / duty_max_pct (1 to 4 MHz points) | 49.908 / 49.974 % | 48 to 52 | met | `tune --corner ss_hot` |
| tune | v0_v | 0.5124 V | -; 0.42 to 0.64 | met | `tune --corner ss_hot` |
| vtoi_dc | runs (exit) | 0 | 0 | met | `run.sh vtoi_dc.sp ss_hot` |
| vtoi_dc | IRING at VCTRL 0.5 / 0.8 / 1.1 V, code 10 | 49.2 / 416.4 / 919.9 nA | printed | - | `run.sh vtoi_dc.sp ss_hot` |
| vtoi_dc | IRING at 1.1 V, codes 00 / 11 | 408.8 / 1379.8 nA | printed | - | `run.sh vtoi_dc.sp ss_hot` |
| ring_alone | runs (exit; measures failed) | 1; 6 of 9 | 0 | ran; exit 1 from the measures | `run.sh ring_alone.sp ss_hot` |
| ring_alone | 60 nA: f_ring at 1.71 / 1.80 / 1.89 V; swing at 1.80 V; pushing | - / - / - MHz; 0.99 to 1.77 V; not measured | pushing <= 6 (the ring's share of 12) | not run (fewer than 16 ring rises by 12 us) | `run.sh ring_alone.sp ss_hot` |
| ring_alone | 120 nA: f_ring at 1.71 / 1.80 / 1.89 V; swing at 1.80 V; pushing | - / - / - MHz; 0.90 to 1.77 V; not measured | pushing <= 6 (the ring's share of 12) | not run (fewer than 16 ring rises by 12 us) | `run.sh ring_alone.sp ss_hot` |
| ring_alone | 300 nA: f_ring at 1.71 / 1.80 / 1.89 V; swing at 1.80 V; pushing | 3.21367 / 3.1787 / 3.1698 MHz; 0.78 to 1.75 V; 1.38 % | pushing <= 6 (the ring's share of 12) | met | `run.sh ring_alone.sp ss_hot` |
| schmitt_ring | 40 nA: ring and CK | ring period not measured (fewer than 9 ring rises from 6 to 16 us) | one CK rise and fall per ring period | not run | `run.sh schmitt_ring.sp ss_hot` |
| schmitt_ring | 180 nA: f_ring / f_CK; CK rises / falls per ring period; CK 10-90 % rise / fall; CK duty | 2.031 / 2.031 MHz; 1 / 1; 0.75 / 0.766 ns; 63.7 % | one rise and one fall per period | met | `run.sh schmitt_ring.sp ss_hot` |
| schmitt_ring | 180 nA: Schmitt supply current | 0.183 uA | printed | - | `run.sh schmitt_ring.sp ss_hot` |
| schmitt_ring | EN low: CK's lowest level (40 and 180 nA) | 1.710 V | CK held high (= VDD) | met | `run.sh schmitt_ring.sp ss_hot` |
| schmitt_ring | runs (exit) | 1 | 0 | ran; exit 1 from the 40 nA measure | `run.sh schmitt_ring.sp ss_hot` |
| div2_clock | runs (exit) | 0 | 0 | met | `run.sh div2_clock.sp ss_hot` |
| div2_clock | CLKOUT over CK period, every period, 5 copies (8 and 2 MHz, CK duty 35 to 65 %) | 1.99997 to 2.00003; 0 runts | 2 | met | `run.sh div2_clock.sp ss_hot` |
| div2_clock | CLKOUT duty, 5 copies | 49.964 to 49.991 % | 48 to 52 | met | `run.sh div2_clock.sp ss_hot` |
| div2_clock | CLKOUT 10-90 % rise / fall (worst); rise-fall delay mismatch; supply current at CK 8 MHz | 1.185 / 1.236 ns; 0.089 ns; 1.5347 uA | printed | - | `run.sh div2_clock.sp ss_hot` |

### ff_cold: ff, 1.89 V, -40 C, res and cap low

| bench | figure | schematic | limit (specification; project margin) | verdict | run |
|---|---|---|---|---|---|
| tune | code (f(1.1 V) / f(0.5 V) per code tried: 00: 3.094 / 0.000 MHz; 01: 4.618 / 0.000 MHz) | 01 | 00 to 11 | met | `tune --corner ff_cold` |
| tune | f_lo_mhz (fewer than two CLKOUT rises in 5.5 to 13.5 us at VCTRL 0.50, 0.55 V) | 0.0000 MHz | <= 1.0; <= 0.9 | met; met | `tune --corner ff_cold` |
| tune | f_hi_mhz | 4.6182 MHz | >= 4.0; >= 4.4 | met; met | `tune --corner ff_cold` |
| tune | kvco_min | 7.238 MHz/V | >= 2 | met | `tune --corner ff_cold` |
| tune | kvco_max | 9.535 MHz/V | <= 16; <= 14.4 | met; met | `tune --corner ff_cold` |
| tune | duty_min_pct / duty_max_pct (1 to 4 MHz points) | 49.910 / 49.965 % | 48 to 52 | met | `tune --corner ff_cold` |
| tune | v0_v | 0.5817 V | -; 0.42 to 0.64 | met | `tune --corner ff_cold` |
| vtoi_dc | runs (exit) | 0 | 0 | met | `run.sh vtoi_dc.sp ff_cold` |
| vtoi_dc | IRING at VCTRL 0.5 / 0.8 / 1.1 V, code 01 | 6.1 / 289.6 / 748.8 nA | printed | - | `run.sh vtoi_dc.sp ff_cold` |
| vtoi_dc | IRING at 1.1 V, codes 00 / 11 | 499.2 / 1684.7 nA | printed | - | `run.sh vtoi_dc.sp ff_cold` |
| ring_alone | runs (exit; measures failed) | 1; 3 of 9 | 0 | ran; exit 1 from the measures | `run.sh ring_alone.sp ff_cold` |
| ring_alone | 60 nA: f_ring at 1.71 / 1.80 / 1.89 V; swing at 1.80 V; pushing | - / - / - MHz; 0.67 to 1.78 V; not measured | pushing <= 6 (the ring's share of 12) | not run (fewer than 16 ring rises by 12 us) | `run.sh ring_alone.sp ff_cold` |
| ring_alone | 120 nA: f_ring at 1.71 / 1.80 / 1.89 V; swing at 1.80 V; pushing | 1.61957 / 1.61657 / 1.61859 MHz; 0.61 to 1.78 V; 0.19 % | pushing <= 6 (the ring's share of 12) | met | `run.sh ring_alone.sp ff_cold` |
| ring_alone | 300 nA: f_ring at 1.71 / 1.80 / 1.89 V; swing at 1.80 V; pushing | 3.95791 / 3.82575 / 3.8019 MHz; 0.54 to 1.78 V; 4.08 % | pushing <= 6 (the ring's share of 12) | met | `run.sh ring_alone.sp ff_cold` |
| schmitt_ring | 40 nA: ring and CK | ring period not measured (fewer than 9 ring rises from 6 to 16 us) | one CK rise and fall per ring period | not run | `run.sh schmitt_ring.sp ff_cold` |
| schmitt_ring | 180 nA: f_ring / f_CK; CK rises / falls per ring period; CK 10-90 % rise / fall; CK duty | 2.357 / 2.357 MHz; 1 / 1; 0.426 / 1.076 ns; 63.8 % | one rise and one fall per period | met | `run.sh schmitt_ring.sp ff_cold` |
| schmitt_ring | 180 nA: Schmitt supply current | 0.273 uA | printed | - | `run.sh schmitt_ring.sp ff_cold` |
| schmitt_ring | EN low: CK's lowest level (40 and 180 nA) | 1.890 V | CK held high (= VDD) | met | `run.sh schmitt_ring.sp ff_cold` |
| schmitt_ring | runs (exit) | 1 | 0 | ran; exit 1 from the 40 nA measure | `run.sh schmitt_ring.sp ff_cold` |
| div2_clock | runs (exit) | 0 | 0 | met | `run.sh div2_clock.sp ff_cold` |
| div2_clock | CLKOUT over CK period, every period, 5 copies (8 and 2 MHz, CK duty 35 to 65 %) | 1.99984 to 2.00016; 0 runts | 2 | met | `run.sh div2_clock.sp ff_cold` |
| div2_clock | CLKOUT duty, 5 copies | 49.914 to 49.979 % | 48 to 52 | met | `run.sh div2_clock.sp ff_cold` |
| div2_clock | CLKOUT 10-90 % rise / fall (worst); rise-fall delay mismatch; supply current at CK 8 MHz | 0.944 / 0.613 ns; 0.215 ns; 1.6882 uA | printed | - | `run.sh div2_clock.sp ff_cold` |

### ff_hot_lowv: ff, 1.71 V, 105 C, res and cap low

| bench | figure | schematic | limit (specification; project margin) | verdict | run |
|---|---|---|---|---|---|
| tune | code (f(1.1 V) / f(0.5 V) per code tried: 00: 4.972 / 0.570 MHz) | 00 | 00 to 11 | met | `tune --corner ff_hot_lowv` |
| tune | f_lo_mhz | 0.5696 MHz | <= 1.0; <= 0.9 | met; met | `tune --corner ff_hot_lowv` |
| tune | f_hi_mhz | 4.9722 MHz | >= 4.0; >= 4.4 | met; met | `tune --corner ff_hot_lowv` |
| tune | kvco_min | 6.566 MHz/V | >= 2 | met | `tune --corner ff_hot_lowv` |
| tune | kvco_max | 7.766 MHz/V | <= 16; <= 14.4 | met; met | `tune --corner ff_hot_lowv` |
| tune | duty_min_pct / duty_max_pct (1 to 4 MHz points) | 49.964 / 49.989 % | 48 to 52 | met | `tune --corner ff_hot_lowv` |
| tune | v0_v | 0.4398 V | -; 0.42 to 0.64 | met | `tune --corner ff_hot_lowv` |
| vtoi_dc | runs (exit) | 0 | 0 | met | `run.sh vtoi_dc.sp ff_hot_lowv` |
| vtoi_dc | IRING at VCTRL 0.5 / 0.8 / 1.1 V, code 00 | 36.0 / 244.0 / 510.7 nA | printed | - | `run.sh vtoi_dc.sp ff_hot_lowv` |
| vtoi_dc | IRING at 1.1 V, codes 00 / 11 | 510.7 / 1723.6 nA | printed | - | `run.sh vtoi_dc.sp ff_hot_lowv` |
| ring_alone | runs (exit; measures failed) | 0; 0 of 9 | 0 | met | `run.sh ring_alone.sp ff_hot_lowv` |
| ring_alone | 60 nA: f_ring at 1.71 / 1.80 / 1.89 V; swing at 1.80 V; pushing | 1.68046 / 1.68691 / 1.69356 MHz; 1.34 to 1.77 V; 0.78 % | pushing <= 6 (the ring's share of 12) | met | `run.sh ring_alone.sp ff_hot_lowv` |
| ring_alone | 120 nA: f_ring at 1.71 / 1.80 / 1.89 V; swing at 1.80 V; pushing | 2.94295 / 2.9523 / 2.96213 MHz; 1.25 to 1.76 V; 0.65 % | pushing <= 6 (the ring's share of 12) | met | `run.sh ring_alone.sp ff_hot_lowv` |
| ring_alone | 300 nA: f_ring at 1.71 / 1.80 / 1.89 V; swing at 1.80 V; pushing | 6.28995 / 6.29983 / 6.31209 MHz; 1.12 to 1.75 V; 0.35 % | pushing <= 6 (the ring's share of 12) | met | `run.sh ring_alone.sp ff_hot_lowv` |
| schmitt_ring | 40 nA: f_ring / f_CK; CK rises / falls per ring period; CK 10-90 % rise / fall; CK duty | 1.223 / 1.223 MHz; 1 / 1; 0.979 / 3.101 ns; 79.2 % | one rise and one fall per period | met | `run.sh schmitt_ring.sp ff_hot_lowv` |
| schmitt_ring | 40 nA: Schmitt supply current | 0.641 uA | printed | - | `run.sh schmitt_ring.sp ff_hot_lowv` |
| schmitt_ring | 180 nA: f_ring / f_CK; CK rises / falls per ring period; CK 10-90 % rise / fall; CK duty | 4.146 / 4.146 MHz; 1 / 1; 0.755 / 1.295 ns; 71.0 % | one rise and one fall per period | met | `run.sh schmitt_ring.sp ff_hot_lowv` |
| schmitt_ring | 180 nA: Schmitt supply current | 0.729 uA | printed | - | `run.sh schmitt_ring.sp ff_hot_lowv` |
| schmitt_ring | EN low: CK's lowest level (40 and 180 nA) | 1.710 V | CK held high (= VDD) | met | `run.sh schmitt_ring.sp ff_hot_lowv` |
| schmitt_ring | runs (exit) | 0 | 0 | met | `run.sh schmitt_ring.sp ff_hot_lowv` |
| div2_clock | runs (exit) | 0 | 0 | met | `run.sh div2_clock.sp ff_hot_lowv` |
| div2_clock | CLKOUT over CK period, every period, 5 copies (8 and 2 MHz, CK duty 35 to 65 %) | 2.00000 to 2.00000; 0 runts | 2 | met | `run.sh div2_clock.sp ff_hot_lowv` |
| div2_clock | CLKOUT duty, 5 copies | 49.958 to 49.990 % | 48 to 52 | met | `run.sh div2_clock.sp ff_hot_lowv` |
| div2_clock | CLKOUT 10-90 % rise / fall (worst); rise-fall delay mismatch; supply current at CK 8 MHz | 0.958 / 0.867 ns; 0.104 ns; 1.7662 uA | printed | - | `run.sh div2_clock.sp ff_hot_lowv` |

### tt_cold: tt, 1.80 V, -40 C, res and cap nom

| bench | figure | schematic | limit (specification; project margin) | verdict | run |
|---|---|---|---|---|---|
| tune | code (f(1.1 V) / f(0.5 V) per code tried: 00: 2.340 / 0.000 MHz; 01: 3.732 / 0.000 MHz; 10: 5.910 / 0.000 MHz) | 10 | 00 to 11 | met | `tune --corner tt_cold` |
| tune | f_lo_mhz (fewer than two CLKOUT rises in 5.5 to 13.5 us at VCTRL 0.50, 0.55 V) | 0.0000 MHz | <= 1.0; <= 0.9 | met; met | `tune --corner tt_cold` |
| tune | f_hi_mhz | 5.9099 MHz | >= 4.0; >= 4.4 | met; met | `tune --corner tt_cold` |
| tune | kvco_min | 8.880 MHz/V | >= 2 | met | `tune --corner tt_cold` |
| tune | kvco_max | 13.825 MHz/V | <= 16; <= 14.4 | met; met | `tune --corner tt_cold` |
| tune | duty_min_pct / duty_max_pct (1 to 4 MHz points) | 49.897 / 49.937 % | 48 to 52 | met | `tune --corner tt_cold` |
| tune | v0_v | 0.6226 V | -; 0.42 to 0.64 | met | `tune --corner tt_cold` |
| vtoi_dc | runs (exit) | 0 | 0 | met | `run.sh vtoi_dc.sp tt_cold` |
| vtoi_dc | IRING at VCTRL 0.5 / 0.8 / 1.1 V, code 10 | 5.6 / 364.6 / 985.7 nA | printed | - | `run.sh vtoi_dc.sp tt_cold` |
| vtoi_dc | IRING at 1.1 V, codes 00 / 11 | 438.1 / 1478.6 nA | printed | - | `run.sh vtoi_dc.sp tt_cold` |
| ring_alone | runs (exit; measures failed) | 1; 6 of 9 | 0 | ran; exit 1 from the measures | `run.sh ring_alone.sp tt_cold` |
| ring_alone | 60 nA: f_ring at 1.71 / 1.80 / 1.89 V; swing at 1.80 V; pushing | - / - / - MHz; 0.49 to 1.79 V; not measured | pushing <= 6 (the ring's share of 12) | not run (fewer than 16 ring rises by 12 us) | `run.sh ring_alone.sp tt_cold` |
| ring_alone | 120 nA: f_ring at 1.71 / 1.80 / 1.89 V; swing at 1.80 V; pushing | - / - / - MHz; 0.43 to 1.79 V; not measured | pushing <= 6 (the ring's share of 12) | not run (fewer than 16 ring rises by 12 us) | `run.sh ring_alone.sp tt_cold` |
| ring_alone | 300 nA: f_ring at 1.71 / 1.80 / 1.89 V; swing at 1.80 V; pushing | 3.37969 / 3.03991 / 2.8428 MHz; 0.41 to 1.78 V; 17.66 % | pushing <= 6 (the ring's share of 12) | **missed** (also over 12) | `run.sh ring_alone.sp tt_cold` |
| schmitt_ring | 40 nA: ring and CK | ring period not measured (fewer than 9 ring rises from 6 to 16 us) | one CK rise and fall per ring period | not run | `run.sh schmitt_ring.sp tt_cold` |
| schmitt_ring | 180 nA: f_ring / f_CK; CK rises / falls per ring period; CK 10-90 % rise / fall; CK duty | 1.764 / 1.764 MHz; 1 / 1; 0.56 / 0.82 ns; 63.0 % | one rise and one fall per period | met | `run.sh schmitt_ring.sp tt_cold` |
| schmitt_ring | 180 nA: Schmitt supply current | 0.123 uA | printed | - | `run.sh schmitt_ring.sp tt_cold` |
| schmitt_ring | EN low: CK's lowest level (40 and 180 nA) | 1.800 V | CK held high (= VDD) | met | `run.sh schmitt_ring.sp tt_cold` |
| schmitt_ring | runs (exit) | 1 | 0 | ran; exit 1 from the 40 nA measure | `run.sh schmitt_ring.sp tt_cold` |
| div2_clock | runs (exit) | 0 | 0 | met | `run.sh div2_clock.sp tt_cold` |
| div2_clock | CLKOUT over CK period, every period, 5 copies (8 and 2 MHz, CK duty 35 to 65 %) | 2.00000 to 2.00000; 0 runts | 2 | met | `run.sh div2_clock.sp tt_cold` |
| div2_clock | CLKOUT duty, 5 copies | 49.897 to 49.974 % | 48 to 52 | met | `run.sh div2_clock.sp tt_cold` |
| div2_clock | CLKOUT 10-90 % rise / fall (worst); rise-fall delay mismatch; supply current at CK 8 MHz | 1.075 / 0.751 ns; 0.257 ns; 1.5590 uA | printed | - | `run.sh div2_clock.sp tt_cold` |

### tt_hot: tt, 1.80 V, 105 C, res and cap nom

| bench | figure | schematic | limit (specification; project margin) | verdict | run |
|---|---|---|---|---|---|
| tune | code (f(1.1 V) / f(0.5 V) per code tried: 00: 3.175 / 0.312 MHz; 01: 4.538 / 0.437 MHz) | 01 | 00 to 11 | met | `tune --corner tt_hot` |
| tune | f_lo_mhz | 0.4375 MHz | <= 1.0; <= 0.9 | met; met | `tune --corner tt_hot` |
| tune | f_hi_mhz | 4.5377 MHz | >= 4.0; >= 4.4 | met; met | `tune --corner tt_hot` |
| tune | kvco_min | 6.349 MHz/V | >= 2 | met | `tune --corner tt_hot` |
| tune | kvco_max | 7.388 MHz/V | <= 16; <= 14.4 | met; met | `tune --corner tt_hot` |
| tune | duty_min_pct / duty_max_pct (1 to 4 MHz points) | 49.964 / 49.986 % | 48 to 52 | met | `tune --corner tt_hot` |
| tune | v0_v | 0.4664 V | -; 0.42 to 0.64 | met | `tune --corner tt_hot` |
| vtoi_dc | runs (exit) | 0 | 0 | met | `run.sh vtoi_dc.sp tt_hot` |
| vtoi_dc | IRING at VCTRL 0.5 / 0.8 / 1.1 V, code 01 | 42.3 / 316.7 / 680.6 nA | printed | - | `run.sh vtoi_dc.sp tt_hot` |
| vtoi_dc | IRING at 1.1 V, codes 00 / 11 | 453.7 / 1531.3 nA | printed | - | `run.sh vtoi_dc.sp tt_hot` |
| ring_alone | runs (exit; measures failed) | 1; 3 of 9 | 0 | ran; exit 1 from the measures | `run.sh ring_alone.sp tt_hot` |
| ring_alone | 60 nA: f_ring at 1.71 / 1.80 / 1.89 V; swing at 1.80 V; pushing | - / - / - MHz; 1.17 to 1.77 V; not measured | pushing <= 6 (the ring's share of 12) | not run (fewer than 16 ring rises by 12 us) | `run.sh ring_alone.sp tt_hot` |
| ring_alone | 120 nA: f_ring at 1.71 / 1.80 / 1.89 V; swing at 1.80 V; pushing | 2.0078 / 2.01277 / 2.01849 MHz; 1.08 to 1.76 V; 0.53 % | pushing <= 6 (the ring's share of 12) | met | `run.sh ring_alone.sp tt_hot` |
| ring_alone | 300 nA: f_ring at 1.71 / 1.80 / 1.89 V; swing at 1.80 V; pushing | 4.39941 / 4.39946 / 4.40414 MHz; 0.95 to 1.75 V; 0.11 % | pushing <= 6 (the ring's share of 12) | met | `run.sh ring_alone.sp tt_hot` |
| schmitt_ring | 40 nA: ring and CK | ring period not measured (fewer than 9 ring rises from 6 to 16 us) | one CK rise and fall per ring period | not run | `run.sh schmitt_ring.sp tt_hot` |
| schmitt_ring | 180 nA: f_ring / f_CK; CK rises / falls per ring period; CK 10-90 % rise / fall; CK duty | 2.854 / 2.854 MHz; 1 / 1; 0.558 / 1.194 ns; 68.6 % | one rise and one fall per period | met | `run.sh schmitt_ring.sp tt_hot` |
| schmitt_ring | 180 nA: Schmitt supply current | 0.481 uA | printed | - | `run.sh schmitt_ring.sp tt_hot` |
| schmitt_ring | EN low: CK's lowest level (40 and 180 nA) | 1.800 V | CK held high (= VDD) | met | `run.sh schmitt_ring.sp tt_hot` |
| schmitt_ring | runs (exit) | 1 | 0 | ran; exit 1 from the 40 nA measure | `run.sh schmitt_ring.sp tt_hot` |
| div2_clock | runs (exit) | 0 | 0 | met | `run.sh div2_clock.sp tt_hot` |
| div2_clock | CLKOUT over CK period, every period, 5 copies (8 and 2 MHz, CK duty 35 to 65 %) | 1.99986 to 2.00014; 0 runts | 2 | met | `run.sh div2_clock.sp tt_hot` |
| div2_clock | CLKOUT duty, 5 copies | 49.974 to 49.994 % | 48 to 52 | met | `run.sh div2_clock.sp tt_hot` |
| div2_clock | CLKOUT 10-90 % rise / fall (worst); rise-fall delay mismatch; supply current at CK 8 MHz | 0.985 / 0.961 ns; 0.065 ns; 1.7127 uA | printed | - | `run.sh div2_clock.sp tt_hot` |

### ss_cold_rclow: ss, 1.71 V, -40 C, res and cap low

| bench | figure | schematic | limit (specification; project margin) | verdict | run |
|---|---|---|---|---|---|
| tune | code (f(1.1 V) / f(0.5 V) per code tried: 00: 3.581 / 0.000 MHz; 01: 5.437 / 0.000 MHz) | 01 | 00 to 11 | met | `tune --corner ss_cold_rclow` |
| tune | f_lo_mhz (fewer than two CLKOUT rises in 5.5 to 13.5 us at VCTRL 0.50, 0.55, 0.60 V) | 0.0000 MHz | <= 1.0; <= 0.9 | met; met | `tune --corner ss_cold_rclow` |
| tune | f_hi_mhz | 5.4366 MHz | >= 4.0; >= 4.4 | met; met | `tune --corner ss_cold_rclow` |
| tune | kvco_min | 9.397 MHz/V | >= 2 | met | `tune --corner ss_cold_rclow` |
| tune | kvco_max | 12.374 MHz/V | <= 16; <= 14.4 | met; met | `tune --corner ss_cold_rclow` |
| tune | duty_min_pct / duty_max_pct (1 to 4 MHz points) | 49.872 / 49.936 % | 48 to 52 | met | `tune --corner ss_cold_rclow` |
| tune | v0_v | 0.6320 V | -; 0.42 to 0.64 | met | `tune --corner ss_cold_rclow` |
| vtoi_dc | runs (exit) | 0 | 0 | met | `run.sh vtoi_dc.sp ss_cold_rclow` |
| vtoi_dc | IRING at VCTRL 0.5 / 0.8 / 1.1 V, code 01 | 2.3 / 248.3 / 719.7 nA | printed | - | `run.sh vtoi_dc.sp ss_cold_rclow` |
| vtoi_dc | IRING at 1.1 V, codes 00 / 11 | 479.8 / 1619.2 nA | printed | - | `run.sh vtoi_dc.sp ss_cold_rclow` |
| ring_alone | runs (exit; measures failed) | 1; 4 of 9 | 0 | ran; exit 1 from the measures | `run.sh ring_alone.sp ss_cold_rclow` |
| ring_alone | 60 nA: f_ring at 1.71 / 1.80 / 1.89 V; swing at 1.80 V; pushing | - / - / - MHz; 0.40 to 1.79 V; not measured | pushing <= 6 (the ring's share of 12) | not run (fewer than 16 ring rises by 12 us) | `run.sh ring_alone.sp ss_cold_rclow` |
| ring_alone | 120 nA: f_ring at 1.71 / 1.80 / 1.89 V; swing at 1.80 V; pushing | 1.65855 / 1.4967 / - MHz; 0.42 to 1.79 V; at least 10.81 % (two supplies) | pushing <= 6 (the ring's share of 12) | **missed** | `run.sh ring_alone.sp ss_cold_rclow` |
| ring_alone | 300 nA: f_ring at 1.71 / 1.80 / 1.89 V; swing at 1.80 V; pushing | 4.38909 / 4.18878 / 3.7969 MHz; 0.47 to 1.78 V; 14.14 % | pushing <= 6 (the ring's share of 12) | **missed** (also over 12) | `run.sh ring_alone.sp ss_cold_rclow` |
| schmitt_ring | 40 nA: ring and CK | ring period not measured (fewer than 9 ring rises from 6 to 16 us) | one CK rise and fall per ring period | not run | `run.sh schmitt_ring.sp ss_cold_rclow` |
| schmitt_ring | 180 nA: f_ring / f_CK; CK rises / falls per ring period; CK 10-90 % rise / fall; CK duty | 2.561 / 2.561 MHz; 1 / 1; 0.493 / 0.909 ns; 66.2 % | one rise and one fall per period | met | `run.sh schmitt_ring.sp ss_cold_rclow` |
| schmitt_ring | 180 nA: Schmitt supply current | 0.120 uA | printed | - | `run.sh schmitt_ring.sp ss_cold_rclow` |
| schmitt_ring | EN low: CK's lowest level (40 and 180 nA) | 1.710 V | CK held high (= VDD) | met | `run.sh schmitt_ring.sp ss_cold_rclow` |
| schmitt_ring | runs (exit) | 1 | 0 | ran; exit 1 from the 40 nA measure | `run.sh schmitt_ring.sp ss_cold_rclow` |
| div2_clock | runs (exit) | 0 | 0 | met | `run.sh div2_clock.sp ss_cold_rclow` |
| div2_clock | CLKOUT over CK period, every period, 5 copies (8 and 2 MHz, CK duty 35 to 65 %) | 1.99989 to 2.00010; 0 runts | 2 | met | `run.sh div2_clock.sp ss_cold_rclow` |
| div2_clock | CLKOUT duty, 5 copies | 49.863 to 49.966 % | 48 to 52 | met | `run.sh div2_clock.sp ss_cold_rclow` |
| div2_clock | CLKOUT 10-90 % rise / fall (worst); rise-fall delay mismatch; supply current at CK 8 MHz | 1.355 / 0.960 ns; 0.341 ns; 1.4603 uA | printed | - | `run.sh div2_clock.sp ss_cold_rclow` |

### ff_hot_rchigh: ff, 1.89 V, 105 C, res and cap high

| bench | figure | schematic | limit (specification; project margin) | verdict | run |
|---|---|---|---|---|---|
| tune | code (f(1.1 V) / f(0.5 V) per code tried: 00: 2.945 / 0.366 MHz; 01: 4.159 / 0.511 MHz; 10: 5.872 / 0.713 MHz) | 10 | 00 to 11 | met | `tune --corner ff_hot_rchigh` |
| tune | f_lo_mhz | 0.7131 MHz | <= 1.0; <= 0.9 | met; met | `tune --corner ff_hot_rchigh` |
| tune | f_hi_mhz | 5.8721 MHz | >= 4.0; >= 4.4 | met; met | `tune --corner ff_hot_rchigh` |
| tune | kvco_min | 6.631 MHz/V | >= 2 | met | `tune --corner ff_hot_rchigh` |
| tune | kvco_max | 9.043 MHz/V | <= 16; <= 14.4 | met; met | `tune --corner ff_hot_rchigh` |
| tune | duty_min_pct / duty_max_pct (1 to 4 MHz points) | 49.949 / 49.981 % | 48 to 52 | met | `tune --corner ff_hot_rchigh` |
| tune | v0_v | 0.4272 V | -; 0.42 to 0.64 | met | `tune --corner ff_hot_rchigh` |
| vtoi_dc | runs (exit) | 0 | 0 | met | `run.sh vtoi_dc.sp ff_hot_rchigh` |
| vtoi_dc | IRING at VCTRL 0.5 / 0.8 / 1.1 V, code 10 | 74.1 / 456.6 / 944.9 nA | printed | - | `run.sh vtoi_dc.sp ff_hot_rchigh` |
| vtoi_dc | IRING at 1.1 V, codes 00 / 11 | 420.0 / 1417.4 nA | printed | - | `run.sh vtoi_dc.sp ff_hot_rchigh` |
| ring_alone | runs (exit; measures failed) | 1; 3 of 9 | 0 | ran; exit 1 from the measures | `run.sh ring_alone.sp ff_hot_rchigh` |
| ring_alone | 60 nA: f_ring at 1.71 / 1.80 / 1.89 V; swing at 1.80 V; pushing | - / - / - MHz; 1.33 to 1.77 V; not measured | pushing <= 6 (the ring's share of 12) | not run (fewer than 16 ring rises by 12 us) | `run.sh ring_alone.sp ff_hot_rchigh` |
| ring_alone | 120 nA: f_ring at 1.71 / 1.80 / 1.89 V; swing at 1.80 V; pushing | 2.03641 / 2.04348 / 2.05085 MHz; 1.23 to 1.76 V; 0.71 % | pushing <= 6 (the ring's share of 12) | met | `run.sh ring_alone.sp ff_hot_rchigh` |
| ring_alone | 300 nA: f_ring at 1.71 / 1.80 / 1.89 V; swing at 1.80 V; pushing | 4.38317 / 4.39237 / 4.40268 MHz; 1.10 to 1.75 V; 0.44 % | pushing <= 6 (the ring's share of 12) | met | `run.sh ring_alone.sp ff_hot_rchigh` |
| schmitt_ring | 40 nA: ring and CK | ring period not measured (fewer than 9 ring rises from 6 to 16 us) | one CK rise and fall per ring period | not run | `run.sh schmitt_ring.sp ff_hot_rchigh` |
| schmitt_ring | 180 nA: f_ring / f_CK; CK rises / falls per ring period; CK 10-90 % rise / fall; CK duty | 2.881 / 2.881 MHz; 1 / 1; 0.433 / 1.347 ns; 73.7 % | one rise and one fall per period | met | `run.sh schmitt_ring.sp ff_hot_rchigh` |
| schmitt_ring | 180 nA: Schmitt supply current | 0.875 uA | printed | - | `run.sh schmitt_ring.sp ff_hot_rchigh` |
| schmitt_ring | EN low: CK's lowest level (40 and 180 nA) | 1.890 V | CK held high (= VDD) | met | `run.sh schmitt_ring.sp ff_hot_rchigh` |
| schmitt_ring | runs (exit) | 1 | 0 | ran; exit 1 from the 40 nA measure | `run.sh schmitt_ring.sp ff_hot_rchigh` |
| div2_clock | runs (exit) | 0 | 0 | met | `run.sh div2_clock.sp ff_hot_rchigh` |
| div2_clock | CLKOUT over CK period, every period, 5 copies (8 and 2 MHz, CK duty 35 to 65 %) | 1.99996 to 2.00004; 0 runts | 2 | met | `run.sh div2_clock.sp ff_hot_rchigh` |
| div2_clock | CLKOUT duty, 5 copies | 49.966 to 49.992 % | 48 to 52 | met | `run.sh div2_clock.sp ff_hot_rchigh` |
| div2_clock | CLKOUT 10-90 % rise / fall (worst); rise-fall delay mismatch; supply current at CK 8 MHz | 0.871 / 0.788 ns; 0.084 ns; 2.0864 uA | printed | - | `run.sh div2_clock.sp ff_hot_rchigh` |
