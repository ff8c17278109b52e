* clock: the main function. RANGE 01, VCTRL 0.8 V, untrimmed; EN rises at 0.5 us (bias and vtoi are
* always on and start from the operating point). CLKOUT (100 fF) is written out and read by
* loutick.benches (clock-post): frequency over 2.5 to 7 us, and swing as a share of VDD.
* Numerics: reltol 1e-4 and a 1 ns maximum step (doc/design-notes.md, numerics).
* Bench conventions (architecture): VDD through 1 Ohm; VCTRL through 10 kOhm; EN from a source with 2 ns
* edges and RANGE held at its code from the operating point on, each through 1 kOhm; IREF a 1 uA source
* with 50 MOhm beside it; CLKOUT into 100 fF.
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
save v(clkout)
tran 2n 7u 0 1n
wrdata clock.dat v(clkout)
.endc
.end
