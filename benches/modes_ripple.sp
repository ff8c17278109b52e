* modes_ripple: supply ripple against static pushing (design review R16). The whole clock at VCTRL 0.8 V,
* RANGE 01, untrimmed, one copy run three times in one ngspice run (alterparam, reset), the runs differing
* only in their supply:
*   lo   VDD static at vdd - 30 mV
*   hi   VDD static at vdd + 30 mV
*   rp   VDD = vdd + 30 mV sin(2 pi 0.62 MHz t): a DC-DC converter's ripple (60 mV peak to peak)
* One copy a run: four copies in one deck (16 us) took 13 min at tt and 28 min at ff_hot, as every copy's
* edges set the time step of all; one copy runs 16 us in about a minute.
* The ripple's frequency: CLKOUT here is about 1.46 MHz at tt, 0.79 at ss_cold and 3.42 at ff_hot
* (signoff sim clock), so 0.62 MHz is 0.42, 0.78 and 0.18 of it. Each step is far from 0, 1/2, 1/3 and
* 1/4 of a cycle, so the periods meet the ripple at phases no more than a quarter cycle apart even with
* CLKOUT 7% off; and each is under one, so no period spans a whole ripple cycle and averages it out.
* (0.83 MHz is 1.05 times ss_cold's CLKOUT: the periods met it near one phase.)
* Each run: EN rises at 0.5 us; CLKOUT and VDD at the cell are written to ripple_<run>.dat.
* loutick.benches (modes_ripple-post) first checks that each run saw its supply (an alterparam that did
* not take fails), reads the periods (rise to rise) from 5 to 16.5 us (8 whole periods or more down to
* 0.78 MHz), opened 4.5 us after EN: one copy at each corner settles there to 0.03% of its period
* (ss_cold 1261.2 ns at 4.9 us, 1261.6 ns from 6 us), and prints
*   static_pct          |T(lo) - T(hi)| / mean(T(lo), T(hi)), %: the static change for +-30 mV
*   ripple_spread_pct   (max - min)/mean of rp's periods (or the peak to peak of a sinusoid in the
*                       ripple's phase fitted to them, if larger), %; periods that meet the ripple at
*                       too few phases (CLKOUT near a harmonic of it) fail the bench
*   ripple_ratio        ripple_spread_pct / static_pct (1 when the ring follows the ripple as if slow)
* and, as a note, the static runs' own period spread (the numerical floor of both figures).
* Bench conventions (architecture): VDD through 1 Ohm; VCTRL through 10 kOhm; EN from a source with 2 ns
* edges and RANGE held at its code from the operating point on, each through 1 kOhm; IREF a 1 uA source
* with 50 MOhm beside it; CLKOUT into 100 fF.
* Numerics: reltol 1e-4 and a 1 ns maximum step, as every whole-circuit run (doc/design-notes.md).
.include $ROOT/ip/loutick.spice
.param ripa=0.03 ripf=0.62e6
* the run's supply: offset from vdd and ripple amplitude (lo here; hi and rp set by alterparam below)
.param vofs=-0.03 vamp=0
VDDS vdds 0 sin({vdd + vofs} {vamp} {ripf})
RVDD vdds vdd 1
VCTL vctl_s 0 0.8
RCTL vctl_s vctrl 10k
VRG1 rg1_s 0 0
RRG1 rg1_s range1 1k
VRG0 rg0_s 0 {vdd}
RRG0 rg0_s range0 1k
VEN en_s 0 pwl(0 0 0.5u 0 0.502u {vdd})
REN en_s en 1k
IREF vdd iref 1u
RIREF vdd iref 50Meg
XDUT vdd 0 vctrl range1 range0 en iref clkout loutick
CL clkout 0 100f
.option reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
save v(clkout) v(vdd)
tran 2n 16.5u 0 1n
wrdata ripple_lo.dat v(clkout) v(vdd)
alterparam vofs=0.03
reset
tran 2n 16.5u 0 1n
wrdata ripple_hi.dat v(clkout) v(vdd)
alterparam vofs=0
alterparam vamp=0.03
reset
tran 2n 16.5u 0 1n
wrdata ripple_rp.dat v(clkout) v(vdd)
.endc
.end
