* enfall: EN falling across the CK fall that closes div2's EN latch (design review R12), div2 alone.
* The EN latch is open while master and slave are both 0, from CLKOUT's fall to the next CK fall, when
* the master loads a 1 (MB falls) and shuts it. That CK fall is the instant that decides: EN falling
* just before it is taken at once (the master never loads, CLKOUT stays low); just after, it waits for
* the whole next high pulse. Between the two, EN, the latch's closing and the master's load race.
* 31 copies, EN's 50% point 0.1 ns apart (584.8 to 587.8 ns) across the decisive CK fall, whose 50%
* point at the div2 pin lies near 585.0 to 585.5 ns (the drive's delay varies by corner): about -0.6
* to +2.6 ns around it. The decision fell between +0.86 and +0.96 ns at tt, +1.32 and +1.42 ns at
* ss_cold, +0.64 and +0.74 ns at ff_hot (signoff sim enfall, schematic), so the sweep holds it with
* more than a nanosecond to spare each side; loutick.benches checks that the first copy takes EN
* before the master loads and the last after it, and fails otherwise.
* CK: 8 MHz (the fastest CK in the range), 50%, from a pulse with 3 ns edges through the Schmitt's own
* last two stages (C: W=0.42 L=0.5 inverter; CK: 0.84/0.42 L=0.15 inverter), one drive per copy, so
* div2 sees the edges and the drive strength of the Schmitt. Its 50% points at the source rise at
* 21.5 + 125k ns and fall at 84 + 125k ns. The run starts from the operating point with EN low (div2
* in reset, a defined state), EN rises at 30 ns while CK is high, CLKOUT rises at 146.5 and 396.5 ns
* (plus the drive's and div2's delays), falls at 271.5 and 521.5 ns, and the CK fall at 584 ns closes
* the latch (or not) for the last time; a copy that takes EN late gives one more pulse from 646.5 ns.
* EN through 1 kOhm with a 2 ns edge; CLKOUT into 100 fF; ENQ into the ring NAND's input pair (W=0.42
* L=0.15 each, as ip/ring.spice's stage 1). Max step 0.2 ns (EN's breakpoints and the edges set finer
* steps where they fall): 31 div2 copies over 0.95 us, one transient of about 4 minutes a corner.
* CLKOUT of every copy and CK of copy c00 are written out; loutick.benches (enfall-post) prints the
* shortest whole CLKOUT high pulse after EN's fall times f (min_high_xf, at least 0.45) and CLKOUT's
* highest level 5 ns after its last fall (after_max_pct, at most 10%: a runt that never reaches 50%).
.subckt encopy VS CKS OUT CK params: d=0
RVDD VS VD 1
* the Schmitt's stage C and output inverter (ip/schmitt.spice)
XPC CC CKS VD VD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNC CC CKS 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPK CK CC VD VD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNK CK CC 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
CWC CC 0 2f ; wire estimate
CWK CK 0 2f ; wire estimate
* EN: rises at 30 ns, falls with its 50% point at 584.8 ns + d
VEN ENS 0 pwl(0 0 29n 0 31n {vdd} {583.8n + d} {vdd} {585.8n + d} 0)
REN ENS EN 1k
XDUT CK EN OUT ENQ VD 0 div2
CLOAD OUT 0 100f
* the ring NAND's ENQ input pair (ip/ring.spice, stage 1)
XLN NO ENQ 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLP NO ENQ VD VD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
CNO NO 0 2f ; wire estimate
.ends encopy
VS vs 0 {vdd}
VCK cks 0 pulse(0 {vdd} 20n 3n 3n 59.5n 125n)
* copy cNN: EN's fall 0.1*NN ns after 584.8 ns
Xc00 vs cks out_c00 ck_c00 encopy d=0.0n
Xc01 vs cks out_c01 ck_c01 encopy d=0.1n
Xc02 vs cks out_c02 ck_c02 encopy d=0.2n
Xc03 vs cks out_c03 ck_c03 encopy d=0.3n
Xc04 vs cks out_c04 ck_c04 encopy d=0.4n
Xc05 vs cks out_c05 ck_c05 encopy d=0.5n
Xc06 vs cks out_c06 ck_c06 encopy d=0.6n
Xc07 vs cks out_c07 ck_c07 encopy d=0.7n
Xc08 vs cks out_c08 ck_c08 encopy d=0.8n
Xc09 vs cks out_c09 ck_c09 encopy d=0.9n
Xc10 vs cks out_c10 ck_c10 encopy d=1.0n
Xc11 vs cks out_c11 ck_c11 encopy d=1.1n
Xc12 vs cks out_c12 ck_c12 encopy d=1.2n
Xc13 vs cks out_c13 ck_c13 encopy d=1.3n
Xc14 vs cks out_c14 ck_c14 encopy d=1.4n
Xc15 vs cks out_c15 ck_c15 encopy d=1.5n
Xc16 vs cks out_c16 ck_c16 encopy d=1.6n
Xc17 vs cks out_c17 ck_c17 encopy d=1.7n
Xc18 vs cks out_c18 ck_c18 encopy d=1.8n
Xc19 vs cks out_c19 ck_c19 encopy d=1.9n
Xc20 vs cks out_c20 ck_c20 encopy d=2.0n
Xc21 vs cks out_c21 ck_c21 encopy d=2.1n
Xc22 vs cks out_c22 ck_c22 encopy d=2.2n
Xc23 vs cks out_c23 ck_c23 encopy d=2.3n
Xc24 vs cks out_c24 ck_c24 encopy d=2.4n
Xc25 vs cks out_c25 ck_c25 encopy d=2.5n
Xc26 vs cks out_c26 ck_c26 encopy d=2.6n
Xc27 vs cks out_c27 ck_c27 encopy d=2.7n
Xc28 vs cks out_c28 ck_c28 encopy d=2.8n
Xc29 vs cks out_c29 ck_c29 encopy d=2.9n
Xc30 vs cks out_c30 ck_c30 encopy d=3.0n
.option reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
save v(out_c00) v(out_c01) v(out_c02) v(out_c03) v(out_c04) v(out_c05) v(out_c06) v(out_c07) v(out_c08) v(out_c09) v(out_c10) v(out_c11) v(out_c12) v(out_c13) v(out_c14) v(out_c15) v(out_c16) v(out_c17) v(out_c18) v(out_c19) v(out_c20) v(out_c21) v(out_c22) v(out_c23) v(out_c24) v(out_c25) v(out_c26) v(out_c27) v(out_c28) v(out_c29) v(out_c30) v(ck_c00)
tran 0.1n 0.95u 0 0.2n
wrdata enfall.dat v(out_c00) v(out_c01) v(out_c02) v(out_c03) v(out_c04) v(out_c05) v(out_c06) v(out_c07) v(out_c08) v(out_c09) v(out_c10) v(out_c11) v(out_c12) v(out_c13) v(out_c14) v(out_c15) v(out_c16) v(out_c17) v(out_c18) v(out_c19) v(out_c20) v(out_c21) v(out_c22) v(out_c23) v(out_c24) v(out_c25) v(out_c26) v(out_c27) v(out_c28) v(out_c29) v(out_c30) v(ck_c00)
.endc
.end
