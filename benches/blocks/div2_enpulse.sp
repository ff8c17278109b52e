* div2 design deck: EN rising from reset, then one 20 ns EN low pulse, CK 8 MHz 50%.
* Each bench copy runs from reset; EN rises at 1 us (50% at 1.001 us, CK high); CLKOUT then rises
* at 2078 + 250*j ns. EN then drops for 20 ns (50% to 50%, 2 ns edges through 1 kOhm), its fall at
*   q00..q15  16 phases over one CLKOUT period, from CLKOUT's rising CK edge at 2078 ns
* A pulse that meets the latch's open window (CK high after CLKOUT's fall) resets the divider; one
* that does not is ignored. CK keeps running through the reset (harder than the parked ring).
* Prints, per copy and worst: EN to ENQ delay (50% points) and ENQ's level before and after,
* shortest CLKOUT high pulse times f, CLKOUT period over CK period for every period after the pulse
* (exactly 2), whether the pulse was taken, runts.
* Run: bash benches/blocks/run.sh benches/blocks/div2_enpulse.sp CORNER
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

* q00: EN low from 2078.000 to 2098.000 ns
VEN_q00 ens_q00 0 pwl(0 0 1u 0 1.002u {vdd} 2077.000n {vdd} 2079.000n 0 2097.000n 0 2099.000n {vdd})
Xq00 vs cks ens_q00 ck_q00 en_q00 out_q00 enq_q00 vdd_q00 bench
* q01: EN low from 2093.625 to 2113.625 ns
VEN_q01 ens_q01 0 pwl(0 0 1u 0 1.002u {vdd} 2092.625n {vdd} 2094.625n 0 2112.625n 0 2114.625n {vdd})
Xq01 vs cks ens_q01 ck_q01 en_q01 out_q01 enq_q01 vdd_q01 bench
* q02: EN low from 2109.250 to 2129.250 ns
VEN_q02 ens_q02 0 pwl(0 0 1u 0 1.002u {vdd} 2108.250n {vdd} 2110.250n 0 2128.250n 0 2130.250n {vdd})
Xq02 vs cks ens_q02 ck_q02 en_q02 out_q02 enq_q02 vdd_q02 bench
* q03: EN low from 2124.875 to 2144.875 ns
VEN_q03 ens_q03 0 pwl(0 0 1u 0 1.002u {vdd} 2123.875n {vdd} 2125.875n 0 2143.875n 0 2145.875n {vdd})
Xq03 vs cks ens_q03 ck_q03 en_q03 out_q03 enq_q03 vdd_q03 bench
* q04: EN low from 2140.500 to 2160.500 ns
VEN_q04 ens_q04 0 pwl(0 0 1u 0 1.002u {vdd} 2139.500n {vdd} 2141.500n 0 2159.500n 0 2161.500n {vdd})
Xq04 vs cks ens_q04 ck_q04 en_q04 out_q04 enq_q04 vdd_q04 bench
* q05: EN low from 2156.125 to 2176.125 ns
VEN_q05 ens_q05 0 pwl(0 0 1u 0 1.002u {vdd} 2155.125n {vdd} 2157.125n 0 2175.125n 0 2177.125n {vdd})
Xq05 vs cks ens_q05 ck_q05 en_q05 out_q05 enq_q05 vdd_q05 bench
* q06: EN low from 2171.750 to 2191.750 ns
VEN_q06 ens_q06 0 pwl(0 0 1u 0 1.002u {vdd} 2170.750n {vdd} 2172.750n 0 2190.750n 0 2192.750n {vdd})
Xq06 vs cks ens_q06 ck_q06 en_q06 out_q06 enq_q06 vdd_q06 bench
* q07: EN low from 2187.375 to 2207.375 ns
VEN_q07 ens_q07 0 pwl(0 0 1u 0 1.002u {vdd} 2186.375n {vdd} 2188.375n 0 2206.375n 0 2208.375n {vdd})
Xq07 vs cks ens_q07 ck_q07 en_q07 out_q07 enq_q07 vdd_q07 bench
* q08: EN low from 2203.000 to 2223.000 ns
VEN_q08 ens_q08 0 pwl(0 0 1u 0 1.002u {vdd} 2202.000n {vdd} 2204.000n 0 2222.000n 0 2224.000n {vdd})
Xq08 vs cks ens_q08 ck_q08 en_q08 out_q08 enq_q08 vdd_q08 bench
* q09: EN low from 2218.625 to 2238.625 ns
VEN_q09 ens_q09 0 pwl(0 0 1u 0 1.002u {vdd} 2217.625n {vdd} 2219.625n 0 2237.625n 0 2239.625n {vdd})
Xq09 vs cks ens_q09 ck_q09 en_q09 out_q09 enq_q09 vdd_q09 bench
* q10: EN low from 2234.250 to 2254.250 ns
VEN_q10 ens_q10 0 pwl(0 0 1u 0 1.002u {vdd} 2233.250n {vdd} 2235.250n 0 2253.250n 0 2255.250n {vdd})
Xq10 vs cks ens_q10 ck_q10 en_q10 out_q10 enq_q10 vdd_q10 bench
* q11: EN low from 2249.875 to 2269.875 ns
VEN_q11 ens_q11 0 pwl(0 0 1u 0 1.002u {vdd} 2248.875n {vdd} 2250.875n 0 2268.875n 0 2270.875n {vdd})
Xq11 vs cks ens_q11 ck_q11 en_q11 out_q11 enq_q11 vdd_q11 bench
* q12: EN low from 2265.500 to 2285.500 ns
VEN_q12 ens_q12 0 pwl(0 0 1u 0 1.002u {vdd} 2264.500n {vdd} 2266.500n 0 2284.500n 0 2286.500n {vdd})
Xq12 vs cks ens_q12 ck_q12 en_q12 out_q12 enq_q12 vdd_q12 bench
* q13: EN low from 2281.125 to 2301.125 ns
VEN_q13 ens_q13 0 pwl(0 0 1u 0 1.002u {vdd} 2280.125n {vdd} 2282.125n 0 2300.125n 0 2302.125n {vdd})
Xq13 vs cks ens_q13 ck_q13 en_q13 out_q13 enq_q13 vdd_q13 bench
* q14: EN low from 2296.750 to 2316.750 ns
VEN_q14 ens_q14 0 pwl(0 0 1u 0 1.002u {vdd} 2295.750n {vdd} 2297.750n 0 2315.750n 0 2317.750n {vdd})
Xq14 vs cks ens_q14 ck_q14 en_q14 out_q14 enq_q14 vdd_q14 bench
* q15: EN low from 2312.375 to 2332.375 ns
VEN_q15 ens_q15 0 pwl(0 0 1u 0 1.002u {vdd} 2311.375n {vdd} 2313.375n 0 2331.375n 0 2333.375n {vdd})
Xq15 vs cks ens_q15 ck_q15 en_q15 out_q15 enq_q15 vdd_q15 bench

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save ck_q00 out_q00 enq_q00 en_q00 vdd_q00 ck_q01 out_q01 enq_q01 en_q01 vdd_q01 ck_q02 out_q02
+ enq_q02 en_q02 vdd_q02 ck_q03 out_q03 enq_q03 en_q03 vdd_q03 ck_q04 out_q04 enq_q04 en_q04
+ vdd_q04 ck_q05 out_q05 enq_q05 en_q05 vdd_q05 ck_q06 out_q06 enq_q06 en_q06 vdd_q06 ck_q07
+ out_q07 enq_q07 en_q07 vdd_q07 ck_q08 out_q08 enq_q08 en_q08 vdd_q08 ck_q09 out_q09 enq_q09
+ en_q09 vdd_q09 ck_q10 out_q10 enq_q10 en_q10 vdd_q10 ck_q11 out_q11 enq_q11 en_q11 vdd_q11
+ ck_q12 out_q12 enq_q12 en_q12 vdd_q12 ck_q13 out_q13 enq_q13 en_q13 vdd_q13 ck_q14 out_q14
+ enq_q14 en_q14 vdd_q14 ck_q15 out_q15 enq_q15 en_q15 vdd_q15
tran 0.2n 5u 0 0.2n uic
wrdata div2_enpulse.txt v(ck_q00) v(out_q00) v(enq_q00) v(en_q00) v(vdd_q00) v(ck_q01) v(out_q01) v(enq_q01) v(en_q01) v(vdd_q01) v(ck_q02) v(out_q02) v(enq_q02) v(en_q02) v(vdd_q02) v(ck_q03) v(out_q03) v(enq_q03) v(en_q03) v(vdd_q03) v(ck_q04) v(out_q04) v(enq_q04) v(en_q04) v(vdd_q04) v(ck_q05) v(out_q05) v(enq_q05) v(en_q05) v(vdd_q05) v(ck_q06) v(out_q06) v(enq_q06) v(en_q06) v(vdd_q06) v(ck_q07) v(out_q07) v(enq_q07) v(en_q07) v(vdd_q07) v(ck_q08) v(out_q08) v(enq_q08) v(en_q08) v(vdd_q08) v(ck_q09) v(out_q09) v(enq_q09) v(en_q09) v(vdd_q09) v(ck_q10) v(out_q10) v(enq_q10) v(en_q10) v(vdd_q10) v(ck_q11) v(out_q11) v(enq_q11) v(en_q11) v(vdd_q11) v(ck_q12) v(out_q12) v(enq_q12) v(en_q12) v(vdd_q12) v(ck_q13) v(out_q13) v(enq_q13) v(en_q13) v(vdd_q13) v(ck_q14) v(out_q14) v(enq_q14) v(en_q14) v(vdd_q14) v(ck_q15) v(out_q15) v(enq_q15) v(en_q15) v(vdd_q15)
shell python3 @ROOT@/benches/blocks/div2_check.py enpulse div2_enpulse.txt q00 q01 q02 q03 q04 q05 q06 q07 q08 q09 q10 q11 q12 q13 q14 q15
.endc
.end
