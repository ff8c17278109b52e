* lowend: the ring, the Schmitt and div2 at the lowest current at which the tune bench reads a
* frequency at any corner (design review R8, R21). range_low passes a clock that has stopped (0 MHz is
* under 1 MHz); here CK and CLKOUT must toggle at full swing, on the nominal circuit at every corner and
* in each of 30 mismatch samples at ff_hot, where R8's draw stopped CK.
* No bias or vtoi: a current source from VDD into the ring's VBN port stands for IRING + IFLOOR (vtoi's
* output is a PMOS cascode from VDD). Its value, ilow, is the least current into VBN, over the three
* corners, at the lowest VCTRL point of the tune bench's sweep (trimmed code) that reads a frequency:
* see the value's comment below. The same current at every corner: a corner where it runs the clock
* slower than its own tune points still has to toggle.
* EN rises at 0.5 us through 1 kOhm with a 2 ns edge; CLKOUT into 100 fF. CK (the Schmitt's output) and
* CLKOUT are written out; loutick.benches (lowend-post) counts the rising edges that go from under 10% to
* over 90% of VDD from 1 to 40 us: ck_toggles and clk_toggles.
* Numerics: reltol 1e-4 and a 1 ns maximum step, as every whole-circuit run (doc/design-notes.md).
* ring, schmitt and div2 come from signoff (the cells of signoff/loutick.toml)
* ilow: first derived when the benches stepped RANGE 10 ns into each run: the tune bench then read its
* lowest frequency at tt at VCTRL 0.5 V on code 10 (0.186 MHz), where `python3 -m loutick.benches iring
* --corner tt` (the current into the ring's VBN port, IRING + IFLOOR, EN low) gives 25.5 nA; 58.8 nA at
* ss_cold (0.6 V, code 11) and 36.8 nA at ff_hot (0.5 V, code 00) were larger. With RANGE held from the
* operating point on, tt reads 0 MHz at 0.5 V, and the least current at which the tune bench now reads a
* frequency is 54.9 nA (ff_hot, 0.5 V, code 01; 58.1 nA at tt, 0.55 V; 58.8 nA at ss_cold, 0.6 V). The deck
* keeps 25.5 nA, under every corner's lowest tuned current, so its rows ask more than that current would
* (signoff/pending gives both figures). Re-derive it when vtoi, the ring or the trim change.
.param ilow=25.5n
VDDS vdds 0 {vdd}
RVDD vdds vdd 1
ILOW vdd vbn {ilow}
VEN en_s 0 pwl(0 0 0.5u 0 0.502u {vdd})
REN en_s en 1k
* su: the ring's start-up node (its own coupling capacitor and discharge); vtoi, absent here, only reads it
XRING vbn enq ring vbp su vdd 0 ring
XSCHM ring vbp vbn ck vdd 0 schmitt
XDIV2 ck en clkout enq vdd 0 div2
CL clkout 0 100f
.option reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
save v(ck) v(clkout)
tran 2n 40u 0 1n
wrdata lowend.dat v(ck) v(clkout)
.endc
.end
