* modes_range: RANGE changed while the clock runs (design review R27, R31). The whole clock at VCTRL 0.8 V,
* untrimmed; EN rises at 0.5 us; RANGE starts at 11 and steps, in one transient, through
*   11 -> 00 -> 01 -> 10 -> 11 -> 10 -> 01 -> 00 -> 11
* so that every change that adds or removes a group of vtoi's output mirror runs in both directions:
* 00 <-> 01 and 10 <-> 11 (one group), 01 <-> 10 (both pins at once: one group in, another out), and
* 00 <-> 11 (all three groups), one run per corner. Both pins of a change move at the same instant.
* Each code's segment lasts 2 us (the settling time that range_step_settle allows) plus two periods at
* that code at ss_cold, the slowest corner, so that a whole period starts 2 us after the edge or later
* and ends before the next edge; the last segment at each code lasts 2 us plus three periods, so that
* its last two periods, the settled frequency, start 2 us after the edge too. ss_cold's CLKOUT at
* 0.8 V: about 0.49, 0.73, 1.08 and 1.59 MHz for codes 00 to 11 (vtoi_dc.sp's currents times f(1.1 V)
* of modes_rails at ss_cold). Edges at 3.0, 9.3, 14.3, 18.5, 22.1, 27.2, 33.6 and 41.9 us; the run
* ends at 46.1 us (45.6 us from EN; its simulated and wall time are counted in doc/design-notes.md).
* CLKOUT, CK (the Schmitt's output, xdut.ck), RANGE1 and RANGE0 at the pins are written to range.dat;
* loutick.benches (modes_range-post) finds the edges and codes in the data, checks them against the
* schedule above, and prints
*   range_step_pulse       the shortest whole CLKOUT pulse, high or low, that ends after a RANGE edge and
*                          before the next, times the faster of the two codes' settled frequencies, worst
*                          of the eight changes (0.5 for a clean step either way)
*   range_step_settle_pct  the worst error of any CLKOUT period that starts 2 us or more after a RANGE
*                          edge and ends before the next, against its code's settled frequency (the last
*                          two periods of the run's last segment at that code)
*   range_step_divide      CK rising edges off a divide by 2 over the whole CLKOUT periods from the first
*                          RANGE edge on (0: no missing or extra pulse)
* Bench conventions (architecture): VDD through 1 Ohm; VCTRL through 10 kOhm; EN and RANGE from sources
* with 2 ns edges through 1 kOhm; IREF a 1 uA source with 50 MOhm beside it; CLKOUT into 100 fF.
* Numerics: reltol 1e-4 and a 1 ns maximum step, as every whole-circuit run (doc/design-notes.md).
.include $ROOT/ip/loutick.spice
VDDS vdds 0 {vdd}
RVDD vdds vdd 1
VCTL vctl_s 0 0.8
RCTL vctl_s vctrl 10k
* RANGE1: 1 on 11, 10, 11, 10, 11; RANGE0: 1 on 11, 01, 11, 01, 11 (the schedule above)
VRG1 rg1_s 0 pwl(0 {vdd} 3u {vdd} 3.002u 0 14.3u 0 14.302u {vdd} 27.2u {vdd} 27.202u 0
+ 41.9u 0 41.902u {vdd})
RRG1 rg1_s range1 1k
VRG0 rg0_s 0 pwl(0 {vdd} 3u {vdd} 3.002u 0 9.3u 0 9.302u {vdd} 14.3u {vdd} 14.302u 0
+ 18.5u 0 18.502u {vdd} 22.1u {vdd} 22.102u 0 27.2u 0 27.202u {vdd} 33.6u {vdd} 33.602u 0
+ 41.9u 0 41.902u {vdd})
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
save v(clkout) v(xdut.ck) v(range1) v(range0)
tran 2n 46.1u 0 1n
wrdata range.dat v(clkout) v(xdut.ck) v(range1) v(range0)
.endc
.end
