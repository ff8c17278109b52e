* div2 design deck: divide ratio and CLKOUT duty at CK 8 and 2 MHz with CK duty 35% and 65%,
* CLKOUT edges (10-90%), rise/fall delay mismatch from CK's rising edge, and the supply current at
* CK 8 MHz, 50%. Five bench copies run side by side, each on its own VDD source through 1 Ohm:
*   a  8 MHz 50%    b  8 MHz 35%    c  8 MHz 65%    d  2 MHz 35%    e  2 MHz 65%
* Run: bash benches/blocks/run.sh benches/blocks/div2_clock.sp CORNER
* Start-up is a defined reset, not an operating point: all nodes start at 0 V (uic), VDD ramps in
* 100 ns with EN low, so the EN latch opens within a CK period and resets the toggle; EN rises at
* 1 us (during CK high, as after the ring is parked).
.include corner.spice
.include @ROOT@/ip/div2.spice

* one bench copy: VDD through 1 Ohm, CK and EN through 1 kOhm (the Schmitt's output stage and the
* pin), CLKOUT into 100 fF, ENQ into a stand-in of the ring NAND's input gate pair (W=1 L=1 each)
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

* EN: low, rising at 1 us with a 2 ns edge (CK is high from 0.9515 to 1.014 us at 8 MHz 50%)
VEN ens 0 pwl(0 0 1u 0 1.002u {vdd})

* CK sources: pulse(0 vdd delay 3n 3n width period), width = duty*period - 3 ns (50%-to-50%)
VCKA cksa 0 pulse(0 {vdd} 76.5n 3n 3n {0.50*125n-3n} 125n)
VCKB cksb 0 pulse(0 {vdd} 76.5n 3n 3n {0.35*125n-3n} 125n)
VCKC cksc 0 pulse(0 {vdd} 76.5n 3n 3n {0.65*125n-3n} 125n)
VCKD cksd 0 pulse(0 {vdd} 76.5n 3n 3n {0.35*500n-3n} 500n)
VCKE ckse 0 pulse(0 {vdd} 76.5n 3n 3n {0.65*500n-3n} 500n)

VDD_A vsa 0 pwl(0 0 100n {vdd})
VDD_B vsb 0 pwl(0 0 100n {vdd})
VDD_C vsc 0 pwl(0 0 100n {vdd})
VDD_D vsd 0 pwl(0 0 100n {vdd})
VDD_E vse 0 pwl(0 0 100n {vdd})

XA vsa cksa ens ck_a en_a out_a enq_a vdd_a bench
XB vsb cksb ens ck_b en_b out_b enq_b vdd_b bench
XC vsc cksc ens ck_c en_c out_c enq_c vdd_c bench
XD vsd cksd ens ck_d en_d out_d enq_d vdd_d bench
XE vse ckse ens ck_e en_e out_e enq_e vdd_e bench

* abstol 1 nA: when a time point lands a few ulp short of a CK breakpoint, ngspice tries a step of
* about 1e-21 s, where the roundoff of the MOS charges alone is far above the default 1 pA current
* tolerance and Newton fails ("timestep too small"). 1 nA stays far below every current read here.
.option abstol=1e-9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save ck_a out_a enq_a en_a vdd_a i(vdd_a) ck_b out_b enq_b en_b vdd_b ck_c out_c enq_c en_c vdd_c
+ ck_d out_d enq_d en_d vdd_d ck_e out_e enq_e en_e vdd_e
tran 0.05n 14.5u 0 0.1n uic
wrdata div2_clock.txt v(ck_a) v(out_a) v(enq_a) v(en_a) v(vdd_a) i(vdd_a) v(ck_b) v(out_b) v(enq_b) v(en_b) v(vdd_b) v(ck_c) v(out_c) v(enq_c) v(en_c) v(vdd_c) v(ck_d) v(out_d) v(enq_d) v(en_d) v(vdd_d) v(ck_e) v(out_e) v(enq_e) v(en_e) v(vdd_e)
shell python3 @ROOT@/benches/blocks/div2_check.py clock div2_clock.txt a:8e6:0.50:idd b:8e6:0.35 c:8e6:0.65 d:2e6:0.35 e:2e6:0.65
.endc
.end
