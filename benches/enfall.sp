* enfall: EN falling just before the CK edge that raises CLKOUT (div2 alone, every corner).
* The case: EN falls 1 ns before CK rises; were the EN latch open up to that edge, the reset would
* cut the new CLKOUT high pulse to a runt of a few ns. The latch is open only while master and slave
* are both low, so it has been shut since CK's previous fall and the pulse must be whole.
* Six copies of div2, each from reset: VDD ramps in 100 ns (uic: latches start from a defined reset,
* not an operating point), EN rises at 1 us while CK is high, and CLKOUT then rises on the CK rises at
* 2078 + 250*j ns. EN falls once, its 50% point at 2078 ns + d, d = -2, -1, -0.5, 0, +0.5, +1 ns.
* CK 8 MHz (the fastest CK in the range, the least time between edges), 50%, 1 ns edges (the
* Schmitt's CK edges are under 1.4 ns), through 1 kOhm; EN through 1 kOhm with a 2 ns edge;
* CLKOUT into 100 fF; ENQ into the ring NAND's input pair (W=0.42 L=0.15 each, as in ip/ring.spice).
* CLKOUT is written out; loutick.benches (enfall-post) prints the shortest whole high pulse after
* EN's fall times f (min_high_xf, at least 0.45) and CLKOUT's highest level after that pulse
* (after_max_pct: a runt that never reaches 50%).
.subckt encopy VS CKS ENS OUT
RVDD VS VD 1
RCK CKS CK 1k
REN ENS EN 1k
XDUT CK EN OUT ENQ VD 0 div2
CLOAD OUT 0 100f
XLN NO ENQ 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLP NO ENQ VD VD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
CNO NO 0 2f
.ends encopy
VS vs 0 pwl(0 0 100n {vdd})
* CK: 50% points rise at 78 + 125*k ns and fall at 140.5 + 125*k ns
VCK cks 0 pulse(0 {vdd} 77.5n 1n 1n 61.5n 125n)
* m2: EN's 50% point at 2076.0 ns (-2.0 ns from the CK rise)
VEN_m2 ens_m2 0 pwl(0 0 1u 0 1.002u {vdd} 2075.0n {vdd} 2077.0n 0)
Xm2 vs cks ens_m2 out_m2 encopy
* m1: EN's 50% point at 2077.0 ns (-1.0 ns from the CK rise)
VEN_m1 ens_m1 0 pwl(0 0 1u 0 1.002u {vdd} 2076.0n {vdd} 2078.0n 0)
Xm1 vs cks ens_m1 out_m1 encopy
* m05: EN's 50% point at 2077.5 ns (-0.5 ns from the CK rise)
VEN_m05 ens_m05 0 pwl(0 0 1u 0 1.002u {vdd} 2076.5n {vdd} 2078.5n 0)
Xm05 vs cks ens_m05 out_m05 encopy
* z0: EN's 50% point at 2078.0 ns (+0.0 ns from the CK rise)
VEN_z0 ens_z0 0 pwl(0 0 1u 0 1.002u {vdd} 2077.0n {vdd} 2079.0n 0)
Xz0 vs cks ens_z0 out_z0 encopy
* p05: EN's 50% point at 2078.5 ns (+0.5 ns from the CK rise)
VEN_p05 ens_p05 0 pwl(0 0 1u 0 1.002u {vdd} 2077.5n {vdd} 2079.5n 0)
Xp05 vs cks ens_p05 out_p05 encopy
* p1: EN's 50% point at 2079.0 ns (+1.0 ns from the CK rise)
VEN_p1 ens_p1 0 pwl(0 0 1u 0 1.002u {vdd} 2078.0n {vdd} 2080.0n 0)
Xp1 vs cks ens_p1 out_p1 encopy
.option reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
save v(out_m2) v(out_m1) v(out_m05) v(out_z0) v(out_p05) v(out_p1)
tran 0.1n 2.8u 0 0.2n uic
wrdata enfall.dat v(out_m2) v(out_m1) v(out_m05) v(out_z0) v(out_p05) v(out_p1)
.endc
.end
