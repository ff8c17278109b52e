* schmitt: restorer between the starved ring and the divider (hand-written). First cut.
.subckt schmitt RING VBP VBN CK VDD VSS lp2=1 ln2=0.15 lp3=0.15 ln3=0.15
* --- input stage: replica of a ring stage (head 6 PMOS units, tail 2 NMOS units)
XMHA sp VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMHB sp VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMHC sp VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMHD sp VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMHE sp VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMHF sp VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPI A RING sp VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNI A RING sn VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTA sn VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* --- hysteresis: the second tail unit, switched by B
XMNF sn B snf VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTB snf VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* --- taper
XMP2 B A VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L={lp2} ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN2 B A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L={ln2} ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP3 C B VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L={lp3} ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN3 C B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L={ln3} ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP4 CK C VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN4 CK C VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
CWA A VSS 2f
CWB B VSS 2f
CWC C VSS 2f
CWSP sp VSS 2f
CWSN sn VSS 2f
CWSNF snf VSS 2f
.ends schmitt
