* ring_alone_row: the ring block alone at a fixed bias current, for the ring's sign-off rows
* (signoff/ring.toml, drawn and extracted ring). IRING 350 nA into the NMOS diode (VBN), the middle of
* the ring's 2 to 8 MHz span at tt. EN (ENQ) from a 2 ns edge through 1 kOhm at 0.2 us. RING is loaded
* by a fixed stand-in for the Schmitt's input: the gate of one PMOS switch W=1 L=0.5 (the replica's
* input device and the ring's own stage switch), source, drain and body at VDD, so these rows do not
* move when the Schmitt is redesigned. SU, the start-up pull's gate, drives nothing here (vtoi is not
* in this bench). The ring frequency is read on RING at the middle of its swing (its highest and lowest
* levels over 3 to 10 us), from its rising crossings: eight periods from the first after 3 us, past
* the first periods after the enable and the bias's settling.
* Prints f_mhz, the ring's frequency (twice CLKOUT's).
VDDS vdds 0 {vdd}
RVDD vdds vdd 1
.param iring = 350n
IRING vdd vbn {iring}
VEN en_s 0 pwl(0 0 0.2u 0 0.202u {vdd})
REN en_s enq 1k
XDUT vbn enq ring vbp su vdd 0 ring
XLD vdd ring vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.option reltol=1e-4
.control
set num_threads=1
save v(ring)
tran 1n 10u 0 1n
meas tran vmx max v(ring) from=3u to=10u
meas tran vmn min v(ring) from=3u to=10u
let vmid = (vmx + vmn) / 2
meas tran t1 when v(ring)=vmid rise=1 td=3u
meas tran t9 when v(ring)=vmid rise=9 td=3u
let f_mhz = 8 / (t9 - t1) / 1e6
print f_mhz
.endc
.end
