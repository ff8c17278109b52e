# loutick — mismatch budget

mismatch_sigma (30 fixed-seed samples, tt, VCTRL 0.8 V, RANGE 01, untrimmed) is at most 3% sigma/mean. A
30-sample sigma is good to about 13%, so the plan budgets 2.0% by the sum in quadrature of each device's
one-sigma sensitivity. This page gives that sum for the second circuit, device group by device group,
and the first circuit's for comparison. All figures are schematic.

## How the table is made

`python3 benches/blocks/sensitivity.py` (design script, outside CI). sigma_VT of each device comes from
the kit's mismatch model (sky130_fd_pr, libs.tech/combined/continuous/models_fet.spice and
models_global.spice): nfet_01v8 3.356 mV um / sqrt(W L) times (0.008*8/L + 0.992)(0.035*7/W +
0.965)(0.001*56/(W L) + 0.999); pfet_01v8 5.856 mV um / sqrt(W L). vtoi's share comes from operating
points (dIRING/IRING for +sigma_VT on one device, times d ln f / d ln IRING); the ring's and the
Schmitt's from transients of the two blocks at that IRING (30 to 40 CK periods, 0.5 ns step, +-2 sigma
central difference). A group of n equal devices shares |df/f| of one device times sqrt(n).

## Second circuit

Run: `python3 benches/blocks/sensitivity.py --jobs 2` on ip/ as at commit 54fd630 (ring schematic, no
wire estimates: it is drawn), 05:05 to 05:12 UTC on 2026-12-26 beside other simulations. The script now
reads each group as it is written: an instance with mult=N m=N is N equal units with one draw (the kit
scales sigma_VT by 1/sqrt(N)), so it is perturbed by sigma_VT(unit)/sqrt(N), which is the N units' share
(n = 1 in the table); the ring's units, each its own instance, count as before (one perturbed, share
times sqrt(n)). This run covers every change since the previous table (the Schmitt's replica four ring
stages wide, its own bias and VBP helper, the timing MIMs to VDD, VBN undecoupled, the floor current).
IRING = 283.5 nA at the mismatch row's point, CK 3.002 MHz, d ln f / d ln IRING = 0.934.

| block | group | instance | n | device | sigma_VT mV | df/f one instance % | group share % |
|---|---|---|---|---|---|---|---|
| vtoi | follower | XM1 | 1 | nfet 2/14 | 0.69 | +0.277 | 0.277 |
| vtoi | PMOS diode, 8 units | XMD | 1 | 8 x pfet 2/8 | 0.52 | +0.808 | 0.808 |
| vtoi | diode cascodes, 8 units | XMDC | 1 | 8 x pfet 2/1 | 1.46 | +0.003 | 0.003 |
| vtoi | output, 8 units always on | XMO0 | 1 | 8 x pfet 2/8 | 0.52 | -0.535 | 0.535 |
| vtoi | output cascodes, 8 units | XMC0 | 1 | 8 x pfet 2/1 | 1.46 | -0.002 | 0.002 |
| vtoi | group 1, 4 units | XMO1 | 1 | 4 x pfet 2/8 | 0.73 | -0.378 | 0.378 |
| vtoi | group-1 cascodes, 4 units | XMC1 | 1 | 4 x pfet 2/1 | 2.07 | -0.002 | 0.002 |
| vtoi | group-1 switch | XMS1 | 1 | pfet 1/1 | 5.86 | -0.000 | 0.000 |
| vtoi | clamp, 4 units | XML | 1 | 4 x nfet 1/4 | 1.04 | +0.096 | 0.096 |
| ring | NMOS diode units | XMNDA | 4 | nfet 1/8 | 1.44 | -0.625 | 1.251 |
| ring | NMOS copy | XMNC | 1 | nfet 1/8 | 1.44 | -0.048 | 0.048 |
| ring | PMOS diode | XMPD | 1 | pfet 2/8 | 1.46 | -0.039 | 0.039 |
| ring | stage-1 heads | XMH0A | 6 | pfet 2/8 | 1.46 | +0.005 | 0.012 |
| ring | stage-2 heads | XMH1A | 6 | pfet 2/8 | 1.46 | +0.007 | 0.017 |
| ring | stage-3 heads | XMH2A | 6 | pfet 2/8 | 1.46 | +0.011 | 0.028 |
| ring | stage-1 tails | XMT0A | 2 | nfet 1/8 | 1.44 | +0.372 | 0.525 |
| ring | stage-2 tails | XMT1A | 2 | nfet 1/8 | 1.44 | +0.403 | 0.570 |
| ring | stage-3 tails | XMT2A | 2 | nfet 1/8 | 1.44 | +0.552 | 0.781 |
| ring | stage-1 PMOS switch | XMPA0 | 1 | pfet 0.42/0.15 | 23.33 | -1.560 | 1.560 |
| ring | stage-1 NMOS switch | XMNA0 | 1 | nfet 0.42/0.15 | 55.45 | -0.417 | 0.417 |
| ring | stage-1 ENQ NMOS | XMNE0 | 1 | nfet 0.42/0.15 | 55.45 | +0.122 | 0.122 |
| ring | stage-2 PMOS switch | XMP1 | 1 | pfet 0.42/0.15 | 23.33 | -0.997 | 0.997 |
| ring | stage-2 NMOS switch | XMN1 | 1 | nfet 0.42/0.15 | 55.45 | -0.199 | 0.199 |
| ring | stage-3 PMOS switch | XMP2 | 1 | pfet 0.42/0.15 | 23.33 | -0.914 | 0.914 |
| ring | stage-3 NMOS switch | XMN2 | 1 | nfet 0.42/0.15 | 55.45 | -0.242 | 0.242 |
| schmitt | VBP helper NMOS, 2 units | XMNP | 1 | 2 x nfet 1/8 | 1.02 | -0.068 | 0.068 |
| schmitt | VBP helper PMOS diode, 2 units | XMPP | 1 | 2 x pfet 2/8 | 1.04 | -0.055 | 0.055 |
| schmitt | own-bias PMOS copy, 2 units | XMPB | 1 | 2 x pfet 2/8 | 1.04 | -0.023 | 0.023 |
| schmitt | own-bias NMOS diode, 2 units | XMNB | 1 | 2 x nfet 1/8 | 1.02 | -0.028 | 0.028 |
| schmitt | replica heads, 24 units | XMH | 1 | 24 x pfet 2/8 | 0.30 | +0.002 | 0.002 |
| schmitt | replica PMOS switches, 4 | XMPI | 1 | 4 x pfet 0.42/0.15 | 11.67 | +0.290 | 0.290 |
| schmitt | replica NMOS switches, 4 | XMNI | 1 | 4 x nfet 0.42/0.15 | 27.72 | -0.064 | 0.064 |
| schmitt | replica tail, 8 units | XMT | 1 | 8 x nfet 1/8 | 0.51 | +0.012 | 0.012 |

| block | sum in quadrature |
|---|---|
| vtoi | 1.08 % |
| ring | 2.71 % |
| schmitt | 0.31 % |
| total | 2.93 % |

The total misses the 2.0% design budget (listed in signoff/pending as mismatch_budget). The three PMOS
stage switches (0.91 to 1.56% each, 2.07% together) and the NMOS diode (1.25%) are the largest terms. The
previous table (2.75%, run before the Schmitt's replica grew and got its own bias) put the switches at 1.0
to 1.1% each; stage 1's switch (the NAND's, gate on RING) now reads 1.56%, which was not traced. The
Schmitt's replica switches add 0.29%. The attempts to shrink the
switches' share by area all brought the supply pushing back (doc/design-notes.md, second circuit,
mismatch); the third circuit's stage (design review R23) takes the trip off the switches' thresholds.

## Before and after, by group

| group | first circuit | second circuit | change |
|---|---|---|---|
| ring NMOS diode | 1.98% (1 unit W=1 L=8) | 1.25% (4 units) | 4x area at the tails' current per unit |
| ring PMOS stage switches | about 0.9% each | 1.0 to 1.1% each | unchanged devices (0.42/0.15); kit sigma_VT 23.3 mV in place of the 21.4 mV read from 40 instances |
| ring tails | 0.36% a unit, 6 units | 0.41 to 0.49% a unit, 6 units | unchanged |
| ring NMOS stage switches | 0.17 to 0.54% | 0.13 to 0.44% | unchanged devices |
| vtoi | 1.4% | 1.07% | equal units, 8-unit diode, follower W=2 L=14 |
| total | 3.1% | 2.93% (2.75% before the Schmitt's changes) | |

The first circuit's column is its own design notes' table (whole-clock runs, sigma_VT read from 40
instances of each geometry, benches/blocks/sigma_vgs.py); the two methods differ (doc/design-notes.md,
second circuit: the whole-clock method read about 0.3% of numerical noise).

## The row

CI run of f564de7 (`bash .ci/run` on a clean clone), ring extracted: mismatch_sigma **2.94%** on its 30
samples (met, by 2%: less than the design rule's 10% margin, listed under margin_short). The circuit is
the one that gave **3.38%** (missed) before its equal parallel units became single instances with mult
and m: the same currents, but fewer instances draw fewer numbers, so the 30 samples are other draws
(2.99% on the first run after that change, before the benches held RANGE from the operating point on).
Earlier: 2.83% on the circuit one step before, whose VBN decoupling had 6 units in place of 8; 2.96%
before the ring was drawn and the resistor string went from 10 to 8 segments. These differ by about what
a 30-sample sigma is good to (+-13%). The sensitivity
sum (2.75% then, 2.93% on this circuit as it stands) says where a design draw lands on average; the 2.0% budget is what would hold the row on
any draw, and it is not met.

After the Schmitt's own bias and VBN's decoupling went (one instance fewer in vtoi's netlist, 4 more in
the Schmitt's, so another draw): **3.59%** (missed; `signoff sim signoff/loutick.toml clock --corner tt`,
ring extracted, before the CI run of this circuit). The three draws of this circuit read 3.38, 2.94 and
3.59%: mean 3.30%, about 20% over the sensitivity sum, which counts threshold offsets only. A fourth,
after the floor current of VCTRL at 0 V added devices to the bias block (the first in the netlist):
**2.68%** (CI run of 1b1c44d, `bash .ci/run` on a clean clone; met, 10.8% to spare). Mean of the four,
3.15%. The row is
met or missed by the draw; signoff/pending lists mismatch_budget (design notes, mismatch (R10): a paired
rerun with PMOS switches twice as wide, 2.83 -> 2.50% on the schematic ring's draw).

## Third circuit: the ring alone

Run: `python3 benches/blocks/sensitivity.py --ring-alone` (the ring alone fed IRING = 283.52 nA, the
mismatch row's point from vtoi's operating point; f read on RING, 2.898 MHz; d ln f / d ln IRING 0.913;
schematic ring with wire estimates). Each group is one instance with mult=N m=N, perturbed by
sigma_VT(unit)/sqrt(N), so its df/f is the group's share.

| group | instance | device (unit) | sigma_VT mV | group share % |
|---|---|---|---|---|
| NMOS diode | XMND | nfet 0.5/20 x4 | 0.77 | 0.782 |
| NMOS copy | XMNC | nfet 0.5/20 | 1.54 | 0.088 |
| PMOS diode | XMPD | pfet 2/8 | 1.46 | 0.111 |
| heads, stages 1 / 2 / 3 | XMH0-2 | pfet 2/8 x6 | 0.60 | 0.015 / 0.014 / 0.016 |
| tails, stages 1 / 2 / 3 | XMT0-2 | nfet 0.5/20 x2 | 1.09 | 0.384 / 0.379 / 0.408 |
| PMOS switches, stages 1 / 2 / 3 | XMS0-2 | pfet 1/0.5 | 8.28 | 0.273 / 0.219 / 0.229 |
| ENQ's PMOS / NMOS | XMEP, XMEN | pfet 1/0.5, nfet 1/0.15 | 8.28, 20.41 | 0.000 / 0.001 |
| clamps, stages 1 / 2 / 3 | XMCL0-2 | pfet 0.42/4 | 4.52 | 0.039 / 0.030 / 0.033 |
| ring | | | | **1.13** |

Against the ring's 1.4% (the second circuit's ring: 2.53% through the Schmitt). Check beside it: 30
fixed-seed samples of the ring alone at the same point (`python3 benches/blocks/ring_mismatch.py`, seeds 1
to 30): sigma 1.22%, mean 2.896 MHz. vtoi's and the Schmitt's shares were not rerun.

## Third circuit, the whole clock (this one)

Run: `python3 benches/blocks/sensitivity.py --jobs 2` on the integrated third circuit (ip/ at commit
cbb8e0c: the VDD-referred ring as drawn, schematic without wire; the Schmitt with its RING-low detector;
vtoi with its limit and steered groups and the 8 x 80 um string), 06:16 to 06:21 UTC on 2026-12-26 beside
other simulations. IRING = 306.3 nA at the mismatch row's point (tt, VCTRL 0.8 V, RANGE 01), CK 3.493 MHz,
d ln f / d ln IRING = 0.909. Every group is one instance (mult=N m=N: perturbed by sigma_VT(unit)/sqrt(N))
or n equal instances in series (n in the table), so its line is its share.

| block | group | instance | n | device | sigma_VT mV | df/f one device % | group share % |
|---|---|---|---|---|---|---|---|
| vtoi | follower | XM1 | 1 | nfet 2/14 | 0.69 | +0.275 | 0.275 |
| vtoi | PMOS diode, 8 units | XMD | 1 | pfet 2/8 | 0.52 | +0.783 | 0.783 |
| vtoi | diode cascodes, 8 units | XMDC | 1 | pfet 2/1 | 1.46 | +0.004 | 0.004 |
| vtoi | output, 8 units always on | XMO0 | 1 | pfet 2/8 | 0.52 | -0.518 | 0.518 |
| vtoi | output cascodes, 8 units | XMC0 | 1 | pfet 2/1 | 1.46 | -0.002 | 0.002 |
| vtoi | group 1, 4 units | XMO1 | 1 | pfet 2/8 | 0.73 | -0.366 | 0.366 |
| vtoi | group-1 cascodes, 4 units | XMC1 | 1 | pfet 2/1 | 2.07 | -0.002 | 0.002 |
| vtoi | group-1 switch | XMS1 | 1 | pfet 1/1 | 5.86 | -0.000 | 0.000 |
| vtoi | limit's injection, 3 units | XMLI | 1 | pfet 2/8 | 0.85 | -0.000 | 0.000 |
| ring | NMOS diode | XMND | 1 | nfet 0.5/20 | 0.77 | -0.753 | 0.753 |
| ring | NMOS copy | XMNC | 1 | nfet 0.5/20 | 1.54 | -0.069 | 0.069 |
| ring | PMOS diode | XMPD | 1 | pfet 2/8 | 1.46 | -0.086 | 0.086 |
| ring | stage-1 heads | XMH0 | 1 | pfet 2/8 | 0.60 | +0.014 | 0.014 |
| ring | stage-2 heads | XMH1 | 1 | pfet 2/8 | 0.60 | +0.014 | 0.014 |
| ring | stage-3 heads | XMH2 | 1 | pfet 2/8 | 0.60 | +0.016 | 0.016 |
| ring | stage-1 tails | XMT0 | 1 | nfet 0.5/20 | 1.09 | +0.366 | 0.366 |
| ring | stage-2 tails | XMT1 | 1 | nfet 0.5/20 | 1.09 | +0.358 | 0.358 |
| ring | stage-3 tails | XMT2 | 1 | nfet 0.5/20 | 1.09 | +0.402 | 0.402 |
| ring | stage-1 PMOS switch | XMS0 | 1 | pfet 1/0.5 | 8.28 | -0.272 | 0.272 |
| ring | stage-2 PMOS switch | XMS1 | 1 | pfet 1/0.5 | 8.28 | -0.216 | 0.216 |
| ring | stage-3 PMOS switch | XMS2 | 1 | pfet 1/0.5 | 8.28 | -0.224 | 0.224 |
| ring | stage-1 ENQ PMOS | XMEP | 1 | pfet 1/0.5 | 8.28 | +0.000 | 0.000 |
| ring | stage-1 ENQ NMOS | XMEN | 1 | nfet 1/0.15 | 20.41 | +0.003 | 0.003 |
| ring | stage-1 clamp | XMCL0 | 1 | pfet 0.42/4 | 4.52 | -0.038 | 0.038 |
| ring | stage-2 clamp | XMCL1 | 1 | pfet 0.42/4 | 4.52 | -0.030 | 0.030 |
| ring | stage-3 clamp | XMCL2 | 1 | pfet 0.42/4 | 4.52 | -0.029 | 0.029 |
| schmitt | replica head, 3 units | XMH | 1 | pfet 2/8 | 0.85 | +0.000 | 0.000 |
| schmitt | replica switch | XMS | 1 | pfet 1/0.5 | 8.28 | +0.013 | 0.013 |
| schmitt | replica tail | XMT | 1 | nfet 0.5/20 | 1.54 | -0.004 | 0.004 |
| schmitt | replica clamp | XMC | 1 | pfet 0.42/4 | 4.52 | +0.001 | 0.001 |
| schmitt | RING-low detector switch | XMS2 | 1 | pfet 0.42/0.5 | 12.78 | +0.003 | 0.003 |
| schmitt | detector head | XMH2 | 1 | pfet 2/8 | 1.46 | +0.001 | 0.001 |
| schmitt | VBP helper NMOS, 4 in series | XMNPA | 4 | nfet 0.5/20 | 1.54 | -0.007 | 0.015 |
| schmitt | VBP helper PMOS, 2 in series | XMPPA | 2 | pfet 2/16 | 1.04 | -0.006 | 0.008 |
| schmitt | own-bias PMOS copy, 4 in series | XMPBA | 4 | pfet 2/8 | 1.46 | -0.000 | 0.000 |

| block | sum in quadrature |
|---|---|
| vtoi | 1.04 % |
| ring | 1.09 % |
| schmitt | 0.02 % |
| total | **1.51 %** |

The total is inside the 2.0% design budget (the second circuit's 2.93%): the ring's trip no longer rests
on a minimum switch's threshold (its PMOS switches W=1 L=0.5, 0.2 to 0.3% each) and the Schmitt sets no
part of the period. vtoi (PMOS diode and outputs) and the ring's NMOS diode are the largest terms.
The 30-sample row on this circuit: **2.088%** (the integration's `signoff run signoff/loutick.toml` on
b69309e, ring extracted; the samples spread 1.309 to 1.455 MHz, one of them, 1.309, 6.3% under the mean);
1.449% on the first integration's draw (vtoi's string 8 x 88 um, the floor with its leakage copies: other
instances, another draw). As for the second circuit, the draws read above the sum, which counts threshold
offsets only; the row's 3% has 30% to spare on this draw.
