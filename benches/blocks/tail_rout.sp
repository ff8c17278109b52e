* tail_rout: output conductance of candidate NMOS starving units against their own diode (design deck;
* `bash benches/blocks/run.sh benches/blocks/tail_rout.sp C`). Each unit is mirrored 1:1 from a diode of
* its own geometry at 35 nA (the tail's current per unit near the 1 MHz point) and 150 nA; its drain is
* swept over 0.7 to 1.8 V, where a ring node's low and high levels sit (VDD - Vcl to VDD). Prints
* rout_<geometry>_<current> = 100 (I(1.8 V) - I(0.7 V)) / I(1.2 V) / 1.1 V, in % per volt: the share of a
* tail's current that follows VDD, since the node's levels are referred to VDD.
.include corner.spice
I1 0 g1 35n
XD1 g1 g1 0 0 sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT1 d1 g1 0 0 sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
I2 0 g2 150n
XD2 g2 g2 0 0 sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT2 d2 g2 0 0 sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
I3 0 g3 35n
XD3 g3 g3 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XT3 d3 g3 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
I4 0 g4 150n
XD4 g4 g4 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XT4 d4 g4 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
I5 0 g5 35n
XD5 g5 g5 0 0 sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT5 d5 g5 0 0 sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
I6 0 g6 150n
XD6 g6 g6 0 0 sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT6 d6 g6 0 0 sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
V1 d d1 0
V2 d d2 0
V3 d d3 0
V4 d d4 0
V5 d d5 0
V6 d d6 0
VD d 0 1
.control
set num_threads=1
dc VD 0.7 1.8 0.1
let rout_w1l8_35n = 100*(i(v1)[11]-i(v1)[0])/i(v1)[5]/1.1
let rout_w1l8_150n = 100*(i(v2)[11]-i(v2)[0])/i(v2)[5]/1.1
let rout_w05l20_35n = 100*(i(v3)[11]-i(v3)[0])/i(v3)[5]/1.1
let rout_w05l20_150n = 100*(i(v4)[11]-i(v4)[0])/i(v4)[5]/1.1
let rout_w1l20_35n = 100*(i(v5)[11]-i(v5)[0])/i(v5)[5]/1.1
let rout_w1l20_150n = 100*(i(v6)[11]-i(v6)[0])/i(v6)[5]/1.1
print rout_w1l8_35n rout_w1l8_150n rout_w05l20_35n rout_w05l20_150n rout_w1l20_35n rout_w1l20_150n
.endc
.end
