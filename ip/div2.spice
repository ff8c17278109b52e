* div2: toggle divider and EN latch of loutick (hand-written).
*
* CK (the Schmitt restorer's output, 2 to 8 MHz, any duty from 35 to 65%, resting high while the ring
* is parked) clocks a master-slave toggle flip-flop whose slave output is buffered onto CLKOUT: CLKOUT
* changes only on CK's rising edge, so f = f_CK/2 and its duty is set by the spacing of CK's rising
* edges alone.
*
*   phases   P1 = NOR(CK, P2D)     master open while CK is low, and only once P2 has fallen and
*                                  two more gates have passed (P2D = INV(INV(P2))): with P1 taken
*                                  from P2 itself, the master opened while the slave's NMOS pass
*                                  device still conducted, and CLKOUT also toggled on CK's fall at
*                                  ff_hot (design-notes, div2)
*            P1B = INV(P1)
*            P2B = NAND(CK, P1B)   slave open while CK is high, and only once P1B has risen
*            P2 = INV(P2B)         so no pair of the four ever opens both latches (no race on a
*                                  slow or skewed CK; the toggle loop is never transparent)
*   master   transmission gate D -> M1 on P1/P1B; MB = NAND(M1, ENQ) = not M; clocked keeper
*            M1 = not MB while P1 is low.  D = SB, the slave's complement (Q-bar fed back).
*   slave    transmission gate MB -> S1 on P2/P2B; SQ = NOR(S1, ENQB) = S; clocked keeper
*            S1 = not SQ while P2 is low.
*   output   SB = INV(SQ) (also D), CLKOUT = INV(SB), the driver sized for 100 fF.
*   EN latch CB = INV(CLKOUT) reads the slave back from the pin, so the latch can open only after
*            CLKOUT itself has fallen; GB = NAND(MB, CB) is low (open) only while master and slave
*            are both 0; transmission gate EN -> X on G/GB; ENQB = INV(X); clocked keeper
*            X = not ENQB while G is low; ENQ = INV(ENQB).
*
* Reset: ENQ low forces MB = 1 (master reads 0) and SQ = 0 (slave reads 0) in the static gates,
* whatever the phases do, and so holds the EN latch open; it is released only by EN itself. Any
* power-up state therefore reaches reset or a legal toggle state within one CK period.
* The EN latch closes when CK falls and the master loads a 1, half a CK period before CLKOUT can
* rise, and opens again only after CLKOUT has fallen: EN falling is taken only during the CK-high
* half period after CLKOUT's fall, so the last CLKOUT high pulse is always whole.
*
* Sizes: all logic at the minimum 0.42/0.15 (each node loads a few fF: 2 fF wire, about 1 fF a
* gate); the budget is about 0.8 uA at CK 8 MHz beside the load's C*V*f, and every fF on a phase
* node costs 14 nA there. Only the CLKOUT driver and the NOR that feeds it are wider (see there).
* Junctions: ad = as = W*0.29, pd = ps = 2*(W + 0.29), single finger, um.

.subckt div2 CK EN CLKOUT ENQ VDD VSS

* ---------------------------------------------------------------- clock phases
* P1 = NOR(CK, P2D). Series PMOS at the minimum: P1 rises while CK is low, with half a CK period
* to spare, so its rise time is not critical.
XP1A NP1 CK VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1B P1 P2D NP1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN1A P1 CK VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN1B P1 P2D VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* P1B = INV(P1): minimum, loads 3 gates
XP2 P1B P1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN2 P1B P1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* P2B = NAND(CK, P1B). Its fall starts every CLKOUT edge: CK nearest the output.
XP3A P2B CK VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP3B P2B P1B VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN3A P2B CK NP2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN3B NP2 P1B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* P2 = INV(P2B): minimum, loads 3 gates
XP4 P2 P2B VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN4 P2 P2B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* P2D = INV(INV(P2)): the non-overlap delay from the slave's closing to the master's opening.
* The first inverter has L = 1 (about 1 ns at tt): with two minimum inverters (0.3 ns) CLKOUT
* still toggled on some of CK's falls at ff_hot with a 2 ns time step (design-notes, div2).
* 2 nodes cost about 90 nA at CK 8 MHz.
XP4X P2X P2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN4X P2X P2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP4D P2D P2X VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN4D P2D P2X VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---------------------------------------------------------------- master (open on P1)
* transmission gate D = SB -> M1: minimum; M1 loads 2 gates, with half a CK period to settle
XN5 M1 P1 SB VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP5 M1 P1B SB VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* MB = NAND(M1, ENQ): ENQ low holds MB high (master reads 0) whatever P1 does
XP6A MB M1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP6B MB ENQ VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN6A MB M1 NM1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN6B NM1 ENQ VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* keeper M1 = not MB while P1 is low (P1B high): clocked, so it never fights the gate above
XP7A NM2 MB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP7B M1 P1 NM2 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN7B M1 P1B NM3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN7A NM3 MB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---------------------------------------------------------------- slave (open on P2)
* transmission gate MB -> S1: minimum
XN8 S1 P2 MB VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP8 S1 P2B MB VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* SQ = NOR(S1, ENQB): ENQB high holds SQ low (slave reads 0) whatever P2 does
XP9A NS1 ENQB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP9B SQ S1 NS1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN9A SQ S1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN9B SQ ENQB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* keeper S1 = not SQ while P2 is low (P2B high)
XP10A NS2 SQ VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP10B S1 P2 NS2 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN10B S1 P2B NS3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN10A NS3 SQ VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---------------------------------------------------------------- output
* SB = INV(SQ): minimum; drives the CLKOUT driver's gates and D (about 5 fF)
XP11 SB SQ VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN11 SB SQ VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* CLKOUT = INV(SB) into 100 fF.
XP12 CLKOUT SB VDD VDD sky130_fd_pr__pfet_01v8 W=1.2 L=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XN12 CLKOUT SB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---------------------------------------------------------------- EN latch (open while M = S = 0)
* CB = INV(CLKOUT): minimum. Read from the pin, not from SB: taken from SB, ENQ fell 46 ps before
* CLKOUT's 50% fall (tt, div2_enfall); from the pin, the reset always follows CLKOUT's fall.
XP19 CB CLKOUT VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN19 CB CLKOUT VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* GB = NAND(MB, CB): low only while MB = 1 (M = 0) and CB = 1 (CLKOUT = S = 0)
XP13A GB MB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP13B GB CB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN13A GB MB NE1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN13B NE1 CB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* G = INV(GB): minimum
XP14 G GB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN14 G GB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* transmission gate EN -> X: minimum; EN comes from outside through the pin
XN15 X G EN VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP15 X GB EN VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ENQB = INV(X): minimum; also the slave's reset
XP16 ENQB X VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN16 ENQB X VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* keeper X = not ENQB while G is low (GB high)
XP17A NE2 ENQB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP17B X G NE2 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN17B X GB NE3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN17A NE3 ENQB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ENQ = INV(ENQB): minimum; drives the ring NAND's gate pair and the master's reset gate
XP18 ENQ ENQB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN18 ENQ ENQB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---------------------------------------------------------------- wire estimates (2 fF a signal net)
CW1 P1 VSS 2f ; wire estimate
CW2 P1B VSS 2f ; wire estimate
CW3 P2 VSS 2f ; wire estimate
CW4 P2B VSS 2f ; wire estimate
CW5 M1 VSS 2f ; wire estimate
CW6 MB VSS 2f ; wire estimate
CW7 S1 VSS 2f ; wire estimate
CW8 SQ VSS 2f ; wire estimate
CW9 SB VSS 2f ; wire estimate
CW10 GB VSS 2f ; wire estimate
CW11 G VSS 2f ; wire estimate
CW12 X VSS 2f ; wire estimate
CW13 ENQB VSS 2f ; wire estimate
CW14 NP1 VSS 2f ; wire estimate
CW15 NP2 VSS 2f ; wire estimate
CW16 NM1 VSS 2f ; wire estimate
CW17 NM2 VSS 2f ; wire estimate
CW18 NM3 VSS 2f ; wire estimate
CW19 NS1 VSS 2f ; wire estimate
CW20 NS2 VSS 2f ; wire estimate
CW21 NS3 VSS 2f ; wire estimate
CW22 NE1 VSS 2f ; wire estimate
CW23 NE2 VSS 2f ; wire estimate
CW24 NE3 VSS 2f ; wire estimate
CW25 CB VSS 2f ; wire estimate
CW26 P2X VSS 2f ; wire estimate
CW27 P2D VSS 2f ; wire estimate
.ends div2
