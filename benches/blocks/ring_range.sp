* ring alone over its current range at the corner's own supply: frequency, K = f / IRING, swing and the
* ring's own supply current (design deck, not a signoff bench; `bash benches/blocks/run.sh
* benches/blocks/ring_range.sp C`). As benches/blocks/ring_alone.sp (IRING from a current source into VBN,
* RING into one ring-stage PMOS switch's gate, EN through 1 kOhm at 0.5 us), with IRING from the floor
* current at VCTRL 0 V (4 nA at tt, 15 nA at ff_hot) to about twice the top of the tuning range (1.4 uA).
* Each run lasts 12 estimated periods after 0.5 us; f is read on RING at the middle of its swing over the
* periods from the 4th to the 10th rise; iring_ua = the ring's own VDD current (the VDD source's mean
* less IRING, which the bench feeds from VDD); vcl and vtop as in ring_alone.sp; swing = vcl - vtop.
.include corner.spice
.include @ROOT@/ip/ring.spice
.param iring=120n
VDDS vdds 0 {vdd}
RVDD vdds vdd 1
VEN en_s 0 pwl(0 0 0.5u 0 0.502u {vdd})
REN en_s en 1k
IR vdd vbn {iring}
X1 vbn en ring vbp su vdd 0 ring
XLD vdd ring vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.option reltol=1e-4
.control
set num_threads=1
save v(ring) v(vdd) i(vdds)
foreach ir 4e-9 15e-9 40e-9 120e-9 350e-9 700e-9 1.4e-6
  alterparam iring = $ir
  reset
  let per = 1/(5e12*$ir)
  let ts = 0.5e-6 + 12*per
  let tm = per/800
  if tm > 2e-9
    let tm = 2e-9
  end
  let tw = 0.5e-6 + 2*per
  tran $&tm $&ts 0 $&tm
  meas tran vmx max v(ring) from=$&tw to=$&ts
  meas tran vmn min v(ring) from=$&tw to=$&ts
  let vmid = (vmx + vmn)/2
  meas tran t1 when v(ring)=vmid rise=4
  meas tran t2 when v(ring)=vmid rise=10
  meas tran iavg avg i(vdds) from=t1 to=t2
  meas tran vd avg v(vdd) from=t1 to=t2
  let fring = 6/(t2 - t1)/1e6
  let k = fring/($ir*1e6)
  let iring_ua = -iavg*1e6 - $ir*1e6
  let vcl = vd - vmn
  let vtop = vd - vmx
  let swing = vmx - vmn
  echo "range iring=$ir fring_mhz = $&fring k_mhz_per_ua = $&k iring_ua = $&iring_ua vcl = $&vcl vtop = $&vtop swing = $&swing"
end
.endc
.end
