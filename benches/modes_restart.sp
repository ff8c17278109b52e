* modes_restart: restart after a 20 ns EN low pulse, a 200 ns rest and a 2 us rest (design review R15).
* The whole clock at VCTRL 0.8 V, RANGE 01 (2.1 MHz at tt in the first circuit), untrimmed; EN first
* rises at 0.5 us.
* EN's fall is taken only while the EN latch is open (from CLKOUT's fall to the next CK fall), so an EN
* low of 200 ns placed at a fixed time would be skipped whenever it misses that window. Each EN low
* therefore starts 20 ns after a CLKOUT fall: the run stops at the first CLKOUT fall after a set time
* (stop/resume), EN's source is rewritten with the new low interval, and the run goes on. Order:
*   20 ns EN low pulse after the first CLKOUT fall past 5 us (the reset's release races its own set);
*   200 ns rest after the first fall 2.5 us after that pulse; 2 us rest after the first fall 2.5 us
*   after the 200 ns rest ends; the run ends 2.5 us after the 2 us rest.
* EN (at the pin), ENQ (the latch's output, xdut.enq), CLKOUT and the supply source are written out;
* loutick.benches (modes_restart-post) prints restart_min_xf, the shortest CLKOUT pulse, high or low,
* from the first CLKOUT rise after each EN rise on, times f (f from the steady periods between 2.5 us
* and the first EN fall), and fails unless each of the 200 ns and 2 us rests did park the clock (ENQ
* low, no CLKOUT rise while EN is low). The 20 ns pulse is reported, taken or not.
* The stops print "simulation interrupted" in the log; that is the stop, not an error.
* Bench conventions (architecture): VDD through 1 Ohm; VCTRL through 10 kOhm; EN from a source with 2 ns
* edges and RANGE held at its code from the operating point on, each through 1 kOhm; IREF a 1 uA source
* with 50 MOhm beside it; CLKOUT into 100 fF.
* Numerics: reltol 1e-4 and a 1 ns maximum step, as every whole-circuit run (doc/design-notes.md).
.include $ROOT/ip/loutick.spice
VDDS vdds 0 {vdd}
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
save v(clkout) v(en) v(vdds) v(xdut.enq)
* CLKOUT's levels for the stops: under 0.5 V is low, over 1.4 V high, at every corner's VDD
* --- 20 ns pulse: wait for CLKOUT high after 5 us, then for its fall
stop when time > 5u when v(clkout) > 1.4
tran 2n 20u 0 1n
delete all
stop when v(clkout) < 0.5
resume
delete all
let vh = v(vdds)[length(time)-1]
let a1 = time[length(time)-1] + 20n
let a2 = a1 + 2n
let b1 = a1 + 20n
let b2 = b1 + 2n
alter @ven[pwl] = [ 0 0 0.5u 0 0.502u $&vh $&a1 $&vh $&a2 0 $&b1 0 $&b2 $&vh ]
* --- 200 ns rest, 2.5 us later
let tw = b2 + 2.5u
stop when time > $&tw when v(clkout) > 1.4
resume
delete all
stop when v(clkout) < 0.5
resume
delete all
let c1 = time[length(time)-1] + 20n
let c2 = c1 + 2n
let d1 = c1 + 200n
let d2 = d1 + 2n
alter @ven[pwl] = [ 0 0 0.5u 0 0.502u $&vh $&a1 $&vh $&a2 0 $&b1 0 $&b2 $&vh $&c1 $&vh $&c2 0 $&d1 0 $&d2 $&vh ]
* --- 2 us rest, 2.5 us later
let tw = d2 + 2.5u
stop when time > $&tw when v(clkout) > 1.4
resume
delete all
stop when v(clkout) < 0.5
resume
delete all
let e1 = time[length(time)-1] + 20n
let e2 = e1 + 2n
let g1 = e1 + 2u
let g2 = g1 + 2n
alter @ven[pwl] = [ 0 0 0.5u 0 0.502u $&vh $&a1 $&vh $&a2 0 $&b1 0 $&b2 $&vh $&c1 $&vh $&c2 0 $&d1 0 $&d2 $&vh $&e1 $&vh $&e2 0 $&g1 0 $&g2 $&vh ]
* --- the end, 2.5 us after the last restart
let tw = g2 + 2.5u
stop when time > $&tw
resume
wrdata restart.dat v(clkout) v(en) v(vdds) v(xdut.enq)
.endc
.end
