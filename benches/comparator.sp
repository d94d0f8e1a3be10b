* Andecap phase comparator, offset and delay

* ----------------------------------------------------------------------------
* Line-like drivers, comparator on its own supply
* ----------------------------------------------------------------------------

.subckt edge A Y VDD VSS
XP1 YB A  VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN1 YB A  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2 Y  YB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2 Y  YB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends edge

.param skew=0
VDD   VDD  0 {vdd}
VCMP  VDDC 0 {vdd}

* Constant edges at 2 ns (CKP) and 3 ns (CKN), variable edges skew later
VCA   CA   0 PULSE(0 {vdd} 1.95n 50p 50p 0.95n 2n)
VCB   CB   0 PULSE({vdd} 0 1.95n 50p 50p 0.95n 2n)
VIA   IA   0 PULSE(0 {vdd} {1.95n + skew * 1p} 50p 50p 0.95n 2n)
VIB   IB   0 PULSE({vdd} 0 {1.95n + skew * 1p} 50p 50p 0.95n 2n)
XE1   CA   CKP VDD 0 edge
XE2   CB   CKN VDD 0 edge
XE3   IA   INP VDD 0 edge
XE4   IB   INN VDD 0 edge

XCMP  CKP CKN INP INN SW SWB VDDC 0 andecap_comparator
CSW   SW   0 30f
CSWB  SWB  0 20f

* Hold latches clear at the operating point
.ic v(xcmp.hold_a)={vdd} v(xcmp.hold_b)={vdd}

* ----------------------------------------------------------------------------
* Decision of each latch against skew, then delay and current
* ----------------------------------------------------------------------------

* Latch A decides on the first CKP edge, latch B on the first CKN edge. The
* flip is the first skew, in 2 ps steps, at which a latch sets.
.control
set num_threads=1
save v(vdd) v(ckp) v(ckn) v(sw) i(vcmp) v(xcmp.set_a_n) v(xcmp.set_b_n)
set flip_a = 999
set flip_b = 999
foreach step -24 -22 -20 -18 -16 -14 -12 -10 -8 -6 -4 -2 0 2 4 6 8 10 12 14 16 18 20
  alterparam skew = $step
  reset
  tran 1p 4n 0 20p
  let half = v(vdd)[0] / 2
  set half = "$&half"
  meas tran seta min v(xcmp.set_a_n) from=2n to=2.9n
  meas tran setb min v(xcmp.set_b_n) from=3n to=3.9n
  if $&seta lt $half and $flip_a eq 999
    set flip_a = "$step"
  end
  if $&setb lt $half and $flip_b eq 999
    set flip_b = "$step"
  end
end
echo "flip_a_ps = $flip_a"
echo "flip_b_ps = $flip_b"

* Variable 20 ps late: SW sets on the first CKP edge
alterparam skew = 20
reset
tran 1p 6n 0 20p
meas tran delay_set trig v(ckp) val=$half rise=1 td=1.9n targ v(sw) val=$half rise=1 td=1.9n
let delay_set_ps = delay_set * 1e12
echo "delay_set_ps = $&delay_set_ps"

* Variable 20 ps early: quiet, over two periods
alterparam skew = -20
reset
tran 1p 6n 0 20p
meas tran icmp avg i(vcmp) from=2n to=6n
let iq_ua = -icmp * 1e6
echo "iq_ua = $&iq_ua"
.endc
.end
