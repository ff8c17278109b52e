* ring_alone_row: the ring block alone at a fixed bias current, for the ring's sign-off rows
* (signoff/ring.toml, drawn and extracted ring). IRING 350 nA into the NMOS diode (VBN): the ring near
* the middle of its 2 to 8 MHz span at tt (3.92 MHz; 1.79 MHz at 150 nA, 2.86 MHz at 250 nA; schematic
* without its wire estimates, `signoff sim CONFIG ring_alone --schematic --corner tt --at iring=...`).
* EN (ENQ) from a 2 ns edge through 1 kOhm at 0.2 us; RING loaded by the Schmitt itself
* (ip/schmitt.spice: its input switches on RING, its replica's heads on VBP and tails on VBN), the
* Schmitt's CK by div2's CK pins (about 10 fF). SU, the start-up pull's gate, drives nothing here (vtoi
* is not in this bench). The ring frequency is read on CK, a full-swing copy of RING, from its rising
* edges at VDD/2: eight periods from the first edge after 3 us, past the first periods after the enable
* (extracted: those eight lie within 0.3% of the last periods at 10 us, a slow settling of the bias).
* Prints f_mhz, the ring's frequency (twice CLKOUT's).
.include $ROOT/ip/schmitt.spice
VDDS vdds 0 {vdd}
RVDD vdds vdd 1
.param iring = 350n
IRING vdd vbn {iring}
VEN en_s 0 pwl(0 0 0.2u 0 0.202u {vdd})
REN en_s enq 1k
XDUT vbn enq ring vbp su vdd 0 ring
XSCH ring vbp vbn ck vdd 0 schmitt
CCK ck 0 10f
VMID vmid 0 {vdd / 2}
.option reltol=1e-4
.control
set num_threads=1
save v(ck) v(vmid)
tran 1n 10u 0 1n
let ckd = v(ck) - v(vmid)
meas tran per8 trig ckd val=0 td=3u rise=1 targ ckd val=0 td=3u rise=9
let f_mhz = 8 / per8 / 1e6
print f_mhz
.endc
.end
