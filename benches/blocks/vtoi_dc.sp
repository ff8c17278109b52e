* vtoi alone: IRING against VCTRL at each code, into a replica of the ring's NMOS diode (design deck)
* VCASP comes from the bias block itself, fed 1 uA; its IFLOOR goes to VSS. The limit: vtoi_limit.sp.
.include corner.spice
.include @ROOT@/ip/vtoi.spice
.include @ROOT@/ip/bias.spice
.param b1=0 b0=1
VDD vdd 0 {vdd}
VC vctrl 0 0.8
VR1 r1 0 {b1*vdd}
VR0 r0 0 {b0*vdd}
IREF vdd iref 1u
XB iref vcasp 0 vdd 0 bias
X1 vctrl r1 r0 vcasp iring 0 vdd 0 vtoi
VM iring ird 0
* the ring's NMOS diode: 4 units of W=1 L=8
XDA ird ird 0 0 sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDB ird ird 0 0 sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDC ird ird 0 0 sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDD ird ird 0 0 sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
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
  dc VC 0.4 1.8 0.05
  let irn = i(vm)*1e9
  let vsrc = v(x1.vs)
  echo "code $code"
  print irn vsrc v(x1.rb) v(x1.xd) v(iring)
end
.endc
.end
