* div2 design deck: EN falling while running, CK 8 MHz 50%.
* Each bench copy runs from reset, EN rises at 1 us (CK high), CLKOUT rises at 2078 + 250*j ns, and
* EN then falls once (50% point, 2 ns edge through 1 kOhm) at:
*   p00..p15  16 phases over one CLKOUT period, from CLKOUT's rising CK edge at 2078 ns
*   n1        1 ns before that CK rising edge (2077 ns): the latch is shut, the pulse must be whole
*   r0..r9    -1 to +4 ns around the CK fall at 2015.5 ns, where the master loads a 1 and the EN
*             latch closes (the race between EN and the latch's own closing)
* CK keeps running after the reset (harder than the ring, which parks CK high): reset must hold.
* Prints, per copy and worst: shortest CLKOUT high pulse times f, CLKOUT's highest level after
* the reset, ENQ's fall against CLKOUT's last fall (50% points), pulses after the reset, runts.
* Run: bash benches/blocks/run.sh benches/blocks/div2_enfall.sp CORNER
.include corner.spice
.include @ROOT@/ip/div2.spice

* one bench copy: VDD through 1 Ohm, CK and EN through 1 kOhm, CLKOUT into 100 fF, ENQ into a
* stand-in of the ring NAND's input gate pair (W=1 L=1 each)
.subckt bench VS CKS ENS CK EN OUT ENQ VD
RVDD VS VD 1
RCK CKS CK 1k
REN ENS EN 1k
XDUT CK EN OUT ENQ VD 0 div2
CLOAD OUT 0 100f
XLN NANDO ENQ 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLP NANDO ENQ VD VD sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
CNO NANDO 0 2f
.ends bench

* abstol 1 nA: when a time point lands a few ulp short of a CK breakpoint, ngspice tries a step of
* about 1e-21 s, where the roundoff of the MOS charges alone is far above the default 1 pA current
* tolerance and Newton fails ("timestep too small"). 1 nA stays far below every current read here.
.option abstol=1e-9

VS vs 0 pwl(0 0 100n {vdd})
* CK 8 MHz 50%: 50% points rise at 78 + 125*k ns, fall at 140.5 + 125*k ns
VCK cks 0 pulse(0 {vdd} 76.5n 3n 3n 59.5n 125n)

* p00: EN falls at 2078.000 ns, phase 0/16 of the CLKOUT period after its rise at 2078 ns
VEN_p00 ens_p00 0 pwl(0 0 1u 0 1.002u {vdd} 2077.000n {vdd} 2079.000n 0)
Xp00 vs cks ens_p00 ck_p00 en_p00 out_p00 enq_p00 vdd_p00 bench
* p01: EN falls at 2093.625 ns, phase 1/16 of the CLKOUT period after its rise at 2078 ns
VEN_p01 ens_p01 0 pwl(0 0 1u 0 1.002u {vdd} 2092.625n {vdd} 2094.625n 0)
Xp01 vs cks ens_p01 ck_p01 en_p01 out_p01 enq_p01 vdd_p01 bench
* p02: EN falls at 2109.250 ns, phase 2/16 of the CLKOUT period after its rise at 2078 ns
VEN_p02 ens_p02 0 pwl(0 0 1u 0 1.002u {vdd} 2108.250n {vdd} 2110.250n 0)
Xp02 vs cks ens_p02 ck_p02 en_p02 out_p02 enq_p02 vdd_p02 bench
* p03: EN falls at 2124.875 ns, phase 3/16 of the CLKOUT period after its rise at 2078 ns
VEN_p03 ens_p03 0 pwl(0 0 1u 0 1.002u {vdd} 2123.875n {vdd} 2125.875n 0)
Xp03 vs cks ens_p03 ck_p03 en_p03 out_p03 enq_p03 vdd_p03 bench
* p04: EN falls at 2140.500 ns, phase 4/16 of the CLKOUT period after its rise at 2078 ns
VEN_p04 ens_p04 0 pwl(0 0 1u 0 1.002u {vdd} 2139.500n {vdd} 2141.500n 0)
Xp04 vs cks ens_p04 ck_p04 en_p04 out_p04 enq_p04 vdd_p04 bench
* p05: EN falls at 2156.125 ns, phase 5/16 of the CLKOUT period after its rise at 2078 ns
VEN_p05 ens_p05 0 pwl(0 0 1u 0 1.002u {vdd} 2155.125n {vdd} 2157.125n 0)
Xp05 vs cks ens_p05 ck_p05 en_p05 out_p05 enq_p05 vdd_p05 bench
* p06: EN falls at 2171.750 ns, phase 6/16 of the CLKOUT period after its rise at 2078 ns
VEN_p06 ens_p06 0 pwl(0 0 1u 0 1.002u {vdd} 2170.750n {vdd} 2172.750n 0)
Xp06 vs cks ens_p06 ck_p06 en_p06 out_p06 enq_p06 vdd_p06 bench
* p07: EN falls at 2187.375 ns, phase 7/16 of the CLKOUT period after its rise at 2078 ns
VEN_p07 ens_p07 0 pwl(0 0 1u 0 1.002u {vdd} 2186.375n {vdd} 2188.375n 0)
Xp07 vs cks ens_p07 ck_p07 en_p07 out_p07 enq_p07 vdd_p07 bench
* p08: EN falls at 2203.000 ns, phase 8/16 of the CLKOUT period after its rise at 2078 ns
VEN_p08 ens_p08 0 pwl(0 0 1u 0 1.002u {vdd} 2202.000n {vdd} 2204.000n 0)
Xp08 vs cks ens_p08 ck_p08 en_p08 out_p08 enq_p08 vdd_p08 bench
* p09: EN falls at 2218.625 ns, phase 9/16 of the CLKOUT period after its rise at 2078 ns
VEN_p09 ens_p09 0 pwl(0 0 1u 0 1.002u {vdd} 2217.625n {vdd} 2219.625n 0)
Xp09 vs cks ens_p09 ck_p09 en_p09 out_p09 enq_p09 vdd_p09 bench
* p10: EN falls at 2234.250 ns, phase 10/16 of the CLKOUT period after its rise at 2078 ns
VEN_p10 ens_p10 0 pwl(0 0 1u 0 1.002u {vdd} 2233.250n {vdd} 2235.250n 0)
Xp10 vs cks ens_p10 ck_p10 en_p10 out_p10 enq_p10 vdd_p10 bench
* p11: EN falls at 2249.875 ns, phase 11/16 of the CLKOUT period after its rise at 2078 ns
VEN_p11 ens_p11 0 pwl(0 0 1u 0 1.002u {vdd} 2248.875n {vdd} 2250.875n 0)
Xp11 vs cks ens_p11 ck_p11 en_p11 out_p11 enq_p11 vdd_p11 bench
* p12: EN falls at 2265.500 ns, phase 12/16 of the CLKOUT period after its rise at 2078 ns
VEN_p12 ens_p12 0 pwl(0 0 1u 0 1.002u {vdd} 2264.500n {vdd} 2266.500n 0)
Xp12 vs cks ens_p12 ck_p12 en_p12 out_p12 enq_p12 vdd_p12 bench
* p13: EN falls at 2281.125 ns, phase 13/16 of the CLKOUT period after its rise at 2078 ns
VEN_p13 ens_p13 0 pwl(0 0 1u 0 1.002u {vdd} 2280.125n {vdd} 2282.125n 0)
Xp13 vs cks ens_p13 ck_p13 en_p13 out_p13 enq_p13 vdd_p13 bench
* p14: EN falls at 2296.750 ns, phase 14/16 of the CLKOUT period after its rise at 2078 ns
VEN_p14 ens_p14 0 pwl(0 0 1u 0 1.002u {vdd} 2295.750n {vdd} 2297.750n 0)
Xp14 vs cks ens_p14 ck_p14 en_p14 out_p14 enq_p14 vdd_p14 bench
* p15: EN falls at 2312.375 ns, phase 15/16 of the CLKOUT period after its rise at 2078 ns
VEN_p15 ens_p15 0 pwl(0 0 1u 0 1.002u {vdd} 2311.375n {vdd} 2313.375n 0)
Xp15 vs cks ens_p15 ck_p15 en_p15 out_p15 enq_p15 vdd_p15 bench
* n1: EN falls at 2077.000 ns, 1 ns before the CK rise (2078 ns) that takes CLKOUT high
VEN_n1 ens_n1 0 pwl(0 0 1u 0 1.002u {vdd} 2076.000n {vdd} 2078.000n 0)
Xn1 vs cks ens_n1 ck_n1 en_n1 out_n1 enq_n1 vdd_n1 bench
* r0: EN falls at 2014.500 ns, -1.0 ns from the CK fall (2015.5 ns) that closes the latch
VEN_r0 ens_r0 0 pwl(0 0 1u 0 1.002u {vdd} 2013.500n {vdd} 2015.500n 0)
Xr0 vs cks ens_r0 ck_r0 en_r0 out_r0 enq_r0 vdd_r0 bench
* r1: EN falls at 2015.000 ns, -0.5 ns from the CK fall (2015.5 ns) that closes the latch
VEN_r1 ens_r1 0 pwl(0 0 1u 0 1.002u {vdd} 2014.000n {vdd} 2016.000n 0)
Xr1 vs cks ens_r1 ck_r1 en_r1 out_r1 enq_r1 vdd_r1 bench
* r2: EN falls at 2015.500 ns, +0.0 ns from the CK fall (2015.5 ns) that closes the latch
VEN_r2 ens_r2 0 pwl(0 0 1u 0 1.002u {vdd} 2014.500n {vdd} 2016.500n 0)
Xr2 vs cks ens_r2 ck_r2 en_r2 out_r2 enq_r2 vdd_r2 bench
* r3: EN falls at 2016.000 ns, +0.5 ns from the CK fall (2015.5 ns) that closes the latch
VEN_r3 ens_r3 0 pwl(0 0 1u 0 1.002u {vdd} 2015.000n {vdd} 2017.000n 0)
Xr3 vs cks ens_r3 ck_r3 en_r3 out_r3 enq_r3 vdd_r3 bench
* r4: EN falls at 2016.500 ns, +1.0 ns from the CK fall (2015.5 ns) that closes the latch
VEN_r4 ens_r4 0 pwl(0 0 1u 0 1.002u {vdd} 2015.500n {vdd} 2017.500n 0)
Xr4 vs cks ens_r4 ck_r4 en_r4 out_r4 enq_r4 vdd_r4 bench
* r5: EN falls at 2017.000 ns, +1.5 ns from the CK fall (2015.5 ns) that closes the latch
VEN_r5 ens_r5 0 pwl(0 0 1u 0 1.002u {vdd} 2016.000n {vdd} 2018.000n 0)
Xr5 vs cks ens_r5 ck_r5 en_r5 out_r5 enq_r5 vdd_r5 bench
* r6: EN falls at 2017.500 ns, +2.0 ns from the CK fall (2015.5 ns) that closes the latch
VEN_r6 ens_r6 0 pwl(0 0 1u 0 1.002u {vdd} 2016.500n {vdd} 2018.500n 0)
Xr6 vs cks ens_r6 ck_r6 en_r6 out_r6 enq_r6 vdd_r6 bench
* r7: EN falls at 2018.000 ns, +2.5 ns from the CK fall (2015.5 ns) that closes the latch
VEN_r7 ens_r7 0 pwl(0 0 1u 0 1.002u {vdd} 2017.000n {vdd} 2019.000n 0)
Xr7 vs cks ens_r7 ck_r7 en_r7 out_r7 enq_r7 vdd_r7 bench
* r8: EN falls at 2018.500 ns, +3.0 ns from the CK fall (2015.5 ns) that closes the latch
VEN_r8 ens_r8 0 pwl(0 0 1u 0 1.002u {vdd} 2017.500n {vdd} 2019.500n 0)
Xr8 vs cks ens_r8 ck_r8 en_r8 out_r8 enq_r8 vdd_r8 bench
* r9: EN falls at 2019.500 ns, +4.0 ns from the CK fall (2015.5 ns) that closes the latch
VEN_r9 ens_r9 0 pwl(0 0 1u 0 1.002u {vdd} 2018.500n {vdd} 2020.500n 0)
Xr9 vs cks ens_r9 ck_r9 en_r9 out_r9 enq_r9 vdd_r9 bench

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save ck_p00 out_p00 enq_p00 en_p00 vdd_p00 ck_p01 out_p01 enq_p01 en_p01 vdd_p01 ck_p02 out_p02
+ enq_p02 en_p02 vdd_p02 ck_p03 out_p03 enq_p03 en_p03 vdd_p03 ck_p04 out_p04 enq_p04 en_p04
+ vdd_p04 ck_p05 out_p05 enq_p05 en_p05 vdd_p05 ck_p06 out_p06 enq_p06 en_p06 vdd_p06 ck_p07
+ out_p07 enq_p07 en_p07 vdd_p07 ck_p08 out_p08 enq_p08 en_p08 vdd_p08 ck_p09 out_p09 enq_p09
+ en_p09 vdd_p09 ck_p10 out_p10 enq_p10 en_p10 vdd_p10 ck_p11 out_p11 enq_p11 en_p11 vdd_p11
+ ck_p12 out_p12 enq_p12 en_p12 vdd_p12 ck_p13 out_p13 enq_p13 en_p13 vdd_p13 ck_p14 out_p14
+ enq_p14 en_p14 vdd_p14 ck_p15 out_p15 enq_p15 en_p15 vdd_p15 ck_n1 out_n1 enq_n1 en_n1 vdd_n1
+ ck_r0 out_r0 enq_r0 en_r0 vdd_r0 ck_r1 out_r1 enq_r1 en_r1 vdd_r1 ck_r2 out_r2 enq_r2 en_r2
+ vdd_r2 ck_r3 out_r3 enq_r3 en_r3 vdd_r3 ck_r4 out_r4 enq_r4 en_r4 vdd_r4 ck_r5 out_r5 enq_r5
+ en_r5 vdd_r5 ck_r6 out_r6 enq_r6 en_r6 vdd_r6 ck_r7 out_r7 enq_r7 en_r7 vdd_r7 ck_r8 out_r8
+ enq_r8 en_r8 vdd_r8 ck_r9 out_r9 enq_r9 en_r9 vdd_r9
tran 0.2n 3u 0 0.2n uic
wrdata div2_enfall.txt v(ck_p00) v(out_p00) v(enq_p00) v(en_p00) v(vdd_p00) v(ck_p01) v(out_p01) v(enq_p01) v(en_p01) v(vdd_p01) v(ck_p02) v(out_p02) v(enq_p02) v(en_p02) v(vdd_p02) v(ck_p03) v(out_p03) v(enq_p03) v(en_p03) v(vdd_p03) v(ck_p04) v(out_p04) v(enq_p04) v(en_p04) v(vdd_p04) v(ck_p05) v(out_p05) v(enq_p05) v(en_p05) v(vdd_p05) v(ck_p06) v(out_p06) v(enq_p06) v(en_p06) v(vdd_p06) v(ck_p07) v(out_p07) v(enq_p07) v(en_p07) v(vdd_p07) v(ck_p08) v(out_p08) v(enq_p08) v(en_p08) v(vdd_p08) v(ck_p09) v(out_p09) v(enq_p09) v(en_p09) v(vdd_p09) v(ck_p10) v(out_p10) v(enq_p10) v(en_p10) v(vdd_p10) v(ck_p11) v(out_p11) v(enq_p11) v(en_p11) v(vdd_p11) v(ck_p12) v(out_p12) v(enq_p12) v(en_p12) v(vdd_p12) v(ck_p13) v(out_p13) v(enq_p13) v(en_p13) v(vdd_p13) v(ck_p14) v(out_p14) v(enq_p14) v(en_p14) v(vdd_p14) v(ck_p15) v(out_p15) v(enq_p15) v(en_p15) v(vdd_p15) v(ck_n1) v(out_n1) v(enq_n1) v(en_n1) v(vdd_n1) v(ck_r0) v(out_r0) v(enq_r0) v(en_r0) v(vdd_r0) v(ck_r1) v(out_r1) v(enq_r1) v(en_r1) v(vdd_r1) v(ck_r2) v(out_r2) v(enq_r2) v(en_r2) v(vdd_r2) v(ck_r3) v(out_r3) v(enq_r3) v(en_r3) v(vdd_r3) v(ck_r4) v(out_r4) v(enq_r4) v(en_r4) v(vdd_r4) v(ck_r5) v(out_r5) v(enq_r5) v(en_r5) v(vdd_r5) v(ck_r6) v(out_r6) v(enq_r6) v(en_r6) v(vdd_r6) v(ck_r7) v(out_r7) v(enq_r7) v(en_r7) v(vdd_r7) v(ck_r8) v(out_r8) v(enq_r8) v(en_r8) v(vdd_r8) v(ck_r9) v(out_r9) v(enq_r9) v(en_r9) v(vdd_r9)
shell python3 @ROOT@/benches/blocks/div2_check.py enfall div2_enfall.txt p00 p01 p02 p03 p04 p05 p06 p07 p08 p09 p10 p11 p12 p13 p14 p15 n1 r0 r1 r2 r3 r4 r5 r6 r7 r8 r9
.endc
.end
