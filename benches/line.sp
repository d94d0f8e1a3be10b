* Andecap delay lines against their supply

* ----------------------------------------------------------------------------
* Doubler, filter at code 16, both lines, comparator as load
* ----------------------------------------------------------------------------

.param clock=1 tstep=1u

VDD   VDD   0 {vdd}
VCLK  CLKS  0 PULSE(0 {vdd*clock} 0 100p 100p 0.9n 2n)
RCLK  CLKS  CLK 200
IBIAS VDD   IBIAS 10u
CBIAS IBIAS 0 0.5p
VHIGH HIGH  0 {vdd}
VLOW  LOW   0 0

XDBL  CLK CLKD VDD 0 andecap_doubler
XFILT VDD VFILT HIGH LOW LOW LOW LOW HIGH IBIAS VBN VBP IBA 0 andecap_filter
RIBA  VDD   IBA 10k

* Constant line supply through a probe, so its current can be read
VPROB VFILT VFC 0
XLCON CLKD CKP CKN VFC VFC 0    VBP VDD 0 andecap_delay_line
XLVAR CLKD INP INN VDD FORCE TEST VBP VDD 0 andecap_delay_line
XCOMP CKP CKN INP INN SW SWB DUMP VDD 0 andecap_comparator
CDUMP DUMP  0 20f
CSW   SW    0 20f
CSWB  SWB   0 20f

* FORCE follows VFILT less a stepped droop, through the 10 ohm tester source
VSTEP STEP  0 PWL(0 0 50n 0 50.01n 0.01 56n 0.01 56.01n -0.01 62n -0.01
+                 62.01n -0.05 66n -0.05 66.01n -0.1 70n -0.1
+                 70.01n -0.2 74n -0.2 74.01n -0.3 78n -0.3)
VTAU  STEP  TAU PWL(0 0 {tstep} 0 {tstep+2p} 0.01)
EFRC  FRCS  TAU VFILT 0 1
RFRC  FRCS  FORCE 10
VTEST TESTS 0 PWL(0 0 49.9n 0 50n {vdd})
RTEST TESTS TEST 1k

* ----------------------------------------------------------------------------
* Delays at rest, slope, droops, supply time constant
* ----------------------------------------------------------------------------

* Each window takes the CLKD edges just after its start, and the line
* outputs that follow them, so a swallowed pulse shows as a lag near 1 ns.
* A variable line that stops within the 4 ns window prints a delay of 4 ns.
.control
set num_threads=1
save v(clkd) v(ckp) v(ckn) v(inp) v(inn) i(vprob) v(vfilt) v(vdd)
tran 2p 78n 0 20p
let half = v(vdd)[0] / 2
set half = "$&half"

meas tran iconst avg i(vprob) from=40n to=50n
meas tran vfilt avg v(vfilt) from=40n to=50n
let iconst_ua = iconst * 1e6
let rest_mv = (v(vdd)[0] - vfilt) * 1e3
echo "vdd_minus_vfilt_mv = $&rest_mv"
echo "constant_current_ua = $&iconst_ua"

let k = 0
foreach start 46.05n 54.05n 60.05n 64.05n 68.05n 72.05n 76.05n
  let k = k + 1
  set window = "w$&k"
  meas tran up when v(clkd)=$half rise=1 td=$start
  meas tran down when v(clkd)=$half fall=1 td=$start
  meas tran upnext when v(clkd)=$half rise=2 td=$start
  let gap_high = down - up
  let gap_low = upnext - down
  let gap = gap_high
  if gap_low lt gap_high
    let gap = gap_low
  end
  set upt = "$&up"
  set downt = "$&down"
  meas tran cp when v(ckp)=$half rise=1 td=$upt
  meas tran cn when v(ckn)=$half rise=1 td=$downt
  let vp = 1
  let vn = 1
  meas tran vp when v(inp)=$half rise=1 td=$upt
  meas tran vn when v(inn)=$half rise=1 td=$downt
  let const_rise = (cp - up) * 1e12
  let const_fall = (cn - down) * 1e12
  let var_rise = (vp - up) * 1e12
  let var_fall = (vn - down) * 1e12
  if var_rise gt 4000
    let var_rise = 4000
  end
  if var_fall gt 4000
    let var_fall = 4000
  end
  set cr_$window = "$&const_rise"
  set cf_$window = "$&const_fall"
  set vr_$window = "$&var_rise"
  set vf_$window = "$&var_fall"
  let gap_ps = gap * 1e12
  set gap_$window = "$&gap_ps"
end

echo "traverse_rise_ps = $cr_w1"
echo "traverse_fall_ps = $cf_w1"
let lead_rise = $cr_w1 - $vr_w1
let lead_fall = $cf_w1 - $vf_w1
echo "lead_rise_ps = $&lead_rise"
echo "lead_fall_ps = $&lead_fall"

* Positive slope: the variable line speeds up with its supply
let slope_rise = ($vr_w3 - $vr_w2) / 20
let slope_fall = ($vf_w3 - $vf_w2) / 20
echo "slope_rise_ps_per_mv = $&slope_rise"
echo "slope_fall_ps_per_mv = $&slope_fall"

let lag_rise = $vr_w4 - $cr_w4
let lag_fall = $vf_w4 - $cf_w4
echo "lag_rise_50mv_ps = $&lag_rise"
echo "lag_fall_50mv_ps = $&lag_fall"
echo "gap_min_50mv_ps = $gap_w4"
let lag_rise = $vr_w5 - $cr_w5
let lag_fall = $vf_w5 - $cf_w5
echo "lag_rise_100mv_ps = $&lag_rise"
echo "lag_fall_100mv_ps = $&lag_fall"
echo "gap_min_100mv_ps = $gap_w5"
let lag_rise = $vr_w6 - $cr_w6
let lag_fall = $vf_w6 - $cf_w6
echo "lag_rise_200mv_ps = $&lag_rise"
echo "lag_fall_200mv_ps = $&lag_fall"
echo "gap_min_200mv_ps = $gap_w6"
let lag_rise = $vr_w7 - $cr_w7
let lag_fall = $vf_w7 - $cf_w7
echo "lag_rise_300mv_ps = $&lag_rise"
echo "lag_fall_300mv_ps = $&lag_fall"
echo "gap_min_300mv_ps = $gap_w7"

* Clock held, FORCE stepped up by 10 mV at 52 ns
alterparam clock = 0
alterparam tstep = 52n
reset
save v(xlvar.vl)
tran 1p 53n 51.9n 1p
meas tran vl0 find v(xlvar.vl) at=51.99n
meas tran vl1 find v(xlvar.vl) at=52.99n
let vl63 = vl0 + 0.632 * (vl1 - vl0)
set vl63 = "$&vl63"
meas tran t63 when v(xlvar.vl)=$vl63 cross=1 td=52n
let tau_ps = (t63 - 52n) * 1e12
echo "supply_tau_ps = $&tau_ps"
.endc
.end
