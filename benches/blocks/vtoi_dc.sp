* vtoi alone: IRING against VCTRL at each code, into a replica of the ring's NMOS diode (design deck)
* VCASP here from a PMOS diode fed by 0.2 uA (the bias block's cascode branch, as drawn there).
.include corner.spice
.include @ROOT@/ip/vtoi.spice
.param b1=0 b0=1
VDD vdd 0 {vdd}
VC vctrl 0 0.8
VR1 r1 0 {b1*vdd}
VR0 r0 0 {b0*vdd}
ICAS vcasp 0 0.2u
XCP vcasp vcasp vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
X1 vctrl r1 r0 vcasp iring vdd 0 vtoi
VM iring ird 0
XD ird ird 0 0 sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
.control
set num_threads=1
foreach code 0 1 2 3
  if $code = 0
    alterparam b1 = 0
    alterparam b0 = 0
  end
  if $code = 1
    alterparam b1 = 0
    alterparam b0 = 1
  end
  if $code = 2
    alterparam b1 = 1
    alterparam b0 = 0
  end
  if $code = 3
    alterparam b1 = 1
    alterparam b0 = 1
  end
  reset
  dc VC 0.4 1.2 0.05
  let irn = i(vm)*1e9
  let vsrc = v(x1.vs)
  echo "code $code"
  print irn vsrc v(x1.xd) v(vcasp) v(iring)
end
.endc
.end
