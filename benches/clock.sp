* clock: the main function. RANGE 01, VCTRL 0.8 V, untrimmed; EN rises at 3 us, once the bias and
* vtoi nodes have settled. CLKOUT (100 fF) is written out and read by loutick.benches (clock-post):
* frequency over 4 us to 11 us after EN's rise's settling window, and swing as a share of VDD.
* Bench conventions (architecture): VDD through 1 Ohm; VCTRL through 10 kOhm; EN and RANGE from sources
* with 2 ns edges through 1 kOhm; IREF a 1 uA source with 50 MOhm beside it; CLKOUT into 100 fF.
.include $ROOT/ip/loutick.spice
VDDS vdds 0 {vdd}
RVDD vdds vdd 1
VCTL vctl_s 0 0.8
RCTL vctl_s vctrl 10k
VRG1 rg1_s 0 0
RRG1 rg1_s range1 1k
VRG0 rg0_s 0 pwl(0 0 10n 0 12n {vdd})
RRG0 rg0_s range0 1k
VEN en_s 0 pwl(0 0 3u 0 3.002u {vdd})
REN en_s en 1k
IREF vdd iref 1u
RIREF vdd iref 50Meg
XDUT vdd 0 vctrl range1 range0 en iref clkout loutick
CL clkout 0 100f
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clkout)
tran 2n 14u 0 2n
wrdata clock.dat v(clkout)
.endc
.end
