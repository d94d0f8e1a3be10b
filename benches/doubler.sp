* Andecap clock doubler driving both delay lines

* ----------------------------------------------------------------------------
* Doubler on its own supply, lines and comparator as its load
* ----------------------------------------------------------------------------

VDD   VDD   0 {vdd}
VDBL  VDBL  0 {vdd}
VCLK  CLKS  0 PULSE(0 {vdd} 0 100p 100p 0.9n 2n)
RCLK  CLKS  CLK 200
IBIAS VDD   IBIAS 10u
CBIAS IBIAS 0 0.5p
VHIGH HIGH  0 {vdd}
VLOW  LOW   0 0

XDBL  CLK CLKD VDBL 0 andecap_doubler
XFILT VDD VFILT HIGH LOW LOW LOW LOW HIGH IBIAS VBN VBP IBA 0 andecap_filter
RIBA  VDD   IBA 10k
XLCON CLKD CKP CKN VFILT VFILT 0   VBP VDD 0 andecap_delay_line
XLVAR CLKD INP INN VDD   VDD   LOW VBP VDD 0 andecap_delay_line
XCOMP CKP CKN INP INN SW SWB DUMP VDD 0 andecap_comparator
CDUMP DUMP  0 20f
CSW   SW    0 20f
CSWB  SWB   0 20f

* ----------------------------------------------------------------------------
* Gaps between CLKD edges, line output swing, doubler current
* ----------------------------------------------------------------------------

* One CLK period holds two high and two low CLKD pulses, launched by the
* rising and the falling CLK edge.
.control
set num_threads=1
save v(clkd) v(ckp) v(ckn) i(vdbl) v(vdd)
tran 2p 30n 0 20p
let half = v(vdd)[0] / 2
set half = "$&half"

meas tran up1 when v(clkd)=$half rise=1 td=20n
meas tran down1 when v(clkd)=$half fall=1 td=up1
meas tran up2 when v(clkd)=$half rise=2 td=20n
meas tran down2 when v(clkd)=$half fall=2 td=up1
meas tran up3 when v(clkd)=$half rise=3 td=20n
let high1 = (down1 - up1) * 1e9
let low1 = (up2 - down1) * 1e9
let high2 = (down2 - up2) * 1e9
let low2 = (up3 - down2) * 1e9
let gap_max = high1
let gap_min = high1
if high2 gt gap_max
  let gap_max = high2
end
if low1 gt gap_max
  let gap_max = low1
end
if low2 gt gap_max
  let gap_max = low2
end
if high2 lt gap_min
  let gap_min = high2
end
if low1 lt gap_min
  let gap_min = low1
end
if low2 lt gap_min
  let gap_min = low2
end
let width_high = high1
if high2 lt high1
  let width_high = high2
end
let width_low = low1
if low2 lt low1
  let width_low = low2
end
echo "gap_max_ns = $&gap_max"
echo "gap_min_ns = $&gap_min"
echo "width_high_ns = $&width_high"
echo "width_low_ns = $&width_low"

* Narrowest swing of each constant line output over four pulses
meas tran ckp_high max v(ckp) from=20n to=24n
meas tran ckp_low min v(ckp) from=20n to=24n
meas tran ckn_high max v(ckn) from=20n to=24n
meas tran ckn_low min v(ckn) from=20n to=24n
let ckp_swing = ckp_high - ckp_low
let ckn_swing = ckn_high - ckn_low
echo "ckp_swing_v = $&ckp_swing"
echo "ckn_swing_v = $&ckn_swing"

meas tran idbl avg i(vdbl) from=20n to=30n
let idbl_ua = -idbl * 1e6
echo "doubler_current_ua = $&idbl_ua"
.endc
.end
