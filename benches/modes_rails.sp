* modes_rails: VCTRL at VDD on every RANGE code (design review R14). A loop that rails VCTRL must still
* see a clock that runs and divides by 2, no more than twice as fast as at the 1.1 V top of the tuning range
* (R26: the limit that keeps it so is off inside the range). One copy of the whole clock run eight times in
* one ngspice run (alterparam, reset), one code a run (00, 01, 10, 11), first with VCTRL = VDD, then with
* VCTRL = 1.1 V, each through 10 kOhm, EN rising at 0.5 us.
* One copy a run: four copies in one deck took 5.5 to 8.5 min for 2 us, as every copy's edges set the
* time step of all; one copy runs a microsecond here in 7 s (code 00) to 18 s (code 11) at ff_hot.
* Each VDD run writes rails<code>.dat: CLKOUT, CK (the Schmitt's output, the inner net xdut.ck) and the
* RANGE1 and RANGE0 pins, by which loutick.benches (modes_rails-post) checks that the run had its code.
* Each 1.1 V run writes rails_mid<code>.dat with the same vectors and VCTRL, by which the post checks the
* run's VCTRL too.
* It reads each VDD run from 1 us (0.5 us after EN) to the run's end. The runs end so that the window holds
* 20 CLKOUT periods or more at ss_cold, the slowest corner (CLKOUT there about 2.37, 3.50, 5.15 and
* 7.6 MHz for codes 00 to 11; 6.7 to 19 MHz at ff_hot): a slower code runs longer. The 1.1 V runs are read
* from 2.5 us (2 us after EN, as every frequency window of the benches) to their end, 2.5 us or more: two
* whole periods or more at 1 MHz, and five or more at ss_cold's f(1.1 V) of each code (about 1.34, 2.0,
* 3.0 and 4.5 MHz for codes 00 to 11). It prints
*   rails_f_min_mhz       the least CLKOUT frequency of the four VDD runs (0 if a run has stopped)
*   rails_swing_min_pct   the least CLKOUT swing, % of VDD
*   rails_ratio_min, rails_ratio_max   CK rising edges per CLKOUT period, counted between the first
*                         and the last CLKOUT rise of the window (exactly 2 for a divider by 2)
*   rails_edge_err        the worst count of CK edges off 2 per CLKOUT period over those periods (0)
*   rails_fmax_ratio      the greatest over the four codes of f(VCTRL = VDD) / f(VCTRL = 1.1 V), both read
*                         from 2.5 us to the run's end
* Bench conventions (architecture): VDD through 1 Ohm; VCTRL through 10 kOhm; EN from a source with 2 ns
* edges and RANGE held at its code from the operating point on, each through 1 kOhm; IREF a 1 uA source
* with 50 MOhm beside it; CLKOUT into 100 fF.
* Numerics: reltol 1e-4 and a 1 ns maximum step, as every whole-circuit run (doc/design-notes.md).
.include $ROOT/ip/loutick.spice
* the run's code, RANGE1 RANGE0 (00 here; the others set by alterparam below)
.param b1=0 b0=0
* VCTRL: the supply's level in the first four runs, 1.1 V in the last four
.param vc={vdd}
VDDS vdds 0 {vdd}
RVDD vdds vdd 1
VCTL vctl_s 0 {vc}
RCTL vctl_s vctrl 10k
VRG1 rg1_s 0 {b1 * vdd}
RRG1 rg1_s range1 1k
VRG0 rg0_s 0 {b0 * vdd}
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
save v(clkout) v(xdut.ck) v(range1) v(range0) v(vctrl)
tran 2n 10.3u 0 1n
wrdata rails0.dat v(clkout) v(xdut.ck) v(range1) v(range0)
alterparam b0=1
reset
tran 2n 7.3u 0 1n
wrdata rails1.dat v(clkout) v(xdut.ck) v(range1) v(range0)
alterparam b1=1
alterparam b0=0
reset
tran 2n 5.3u 0 1n
wrdata rails2.dat v(clkout) v(xdut.ck) v(range1) v(range0)
alterparam b0=1
reset
tran 2n 4u 0 1n
wrdata rails3.dat v(clkout) v(xdut.ck) v(range1) v(range0)
alterparam vc=1.1
alterparam b1=0
alterparam b0=0
reset
tran 2n 6.2u 0 1n
wrdata rails_mid0.dat v(clkout) v(xdut.ck) v(range1) v(range0) v(vctrl)
alterparam b0=1
reset
tran 2n 5u 0 1n
wrdata rails_mid1.dat v(clkout) v(xdut.ck) v(range1) v(range0) v(vctrl)
alterparam b1=1
alterparam b0=0
reset
tran 2n 5u 0 1n
wrdata rails_mid2.dat v(clkout) v(xdut.ck) v(range1) v(range0) v(vctrl)
alterparam b0=1
reset
tran 2n 5u 0 1n
wrdata rails_mid3.dat v(clkout) v(xdut.ck) v(range1) v(range0) v(vctrl)
.endc
.end
