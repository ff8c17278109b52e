* div2 design deck: power-up with EN already high.
* VDD ramps from 0 to full in 10 us through 1 Ohm, EN is tied to the rising supply through 1 kOhm,
* and every node starts at 0 V (uic): no operating point is solved, so no latch state is assumed.
* Two bench copies, CK 8 MHz 50% through 1 kOhm:
*   a  CK rests high with the supply (the ring parked) and starts at 11 us: a ramp source in
*      series with a pulse from 0 to -VDD
*   b  CK runs from the start, from a stand-in of the Schmitt's output stage (a kit inverter on
*      the rising supply, so CK's swing tracks VDD)
* Prints per copy, from the time the rail reaches 99%: CLKOUT period over CK period for every
* period (exactly 2), the shortest high pulse times f, ENQ's lowest level, runts.
* Run: bash benches/blocks/run.sh benches/blocks/div2_powerup.sp CORNER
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

* the supply ramp; EN is tied to it through the bench copy's 1 kOhm
VS vs 0 pwl(0 0 10u {vdd})

* a: CK = ramp + pulse(0, -VDD): high with the rail until 11 us, then 8 MHz 50%
VCKRA ckra 0 pwl(0 0 10u {vdd})
VCKPA cksa ckra pulse(0 {-vdd} 11u 3n 3n 59.5n 125n)
XA vs cksa vs ck_a en_a out_a enq_a vdd_a bench

* b: CK from an inverter on the rising rail (W 1/0.5 um, 3 ns edges into the 1 kOhm and the pin
* at 1.8 V), driven by an 8 MHz pulse from the start
VCKPB ckpb 0 pulse({vdd} 0 1u 3n 3n 59.5n 125n)
XSP cksb ckpb vsb vsb sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSN cksb ckpb 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
CSO cksb 0 20f
RVSB vs vsb 1
XB vs cksb vs ck_b en_b out_b enq_b vdd_b bench

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save ck_a out_a enq_a en_a vdd_a ck_b out_b enq_b en_b vdd_b
tran 0.2n 14u 0 0.2n uic
wrdata div2_powerup.txt v(ck_a) v(out_a) v(enq_a) v(en_a) v(vdd_a) v(ck_b) v(out_b) v(enq_b) v(en_b) v(vdd_b)
shell python3 @ROOT@/benches/blocks/div2_check.py powerup div2_powerup.txt a b
.endc
.end
