* Andecap two-pair detector under deep droops

.include $ROOT/revision/cells/andecap_detector.spice

* ----------------------------------------------------------------------------
* Detector on a stepped rail, code 16
* ----------------------------------------------------------------------------

* The rail steps down in 0.5 ns at 100 ns and back at 110 ns. VFILT holds
* its level through the filter, so VDD sits the step less VDD - VFILT (about
* 35 mV at code 16) below VFILT, and every decision in the step must keep
* SW set. The steps are 35 mV more than the droop below VFILT they name.
.subckt droop SW depth=50m
VRAIL VR    0 PWL(0 {vdd} 100n {vdd} 100.5n {vdd - depth} 110n {vdd - depth} 110.5n {vdd})
RRAIL VR    VDD 0.5
CRAIL VDD   0 20p
VCLK  CLKS  0 PULSE(0 {vdd} 0 100p 100p 0.9n 2n)
RCLK  CLKS  CLK 200
IBIAS VDD   IBIAS 10u
CBIAS IBIAS 0 0.5p
VHIGH HIGH  0 {vdd}
RC4   HIGH  CODE4 1k
RC3   0     CODE3 1k
RC2   0     CODE2 1k
RC1   0     CODE1 1k
RC0   0     CODE0 1k
RTEST 0     TEST 1k
RFRC  HIGH  FORCE 10
CSW   SW    0 30f
CDUMP DUMP  0 20f
XDET  VDD 0 CLK IBIAS CODE4 CODE3 CODE2 CODE1 CODE0 TEST FORCE SW DUMP IBA andecap_detector
RIBA  VDD   IBA 10k
.ends droop

XD50  SW50  droop depth=85m
XD100 SW100 droop depth=135m
XD200 SW200 droop depth=235m
XD300 SW300 droop depth=335m

* ----------------------------------------------------------------------------
* First set and the lowest SW after it
* ----------------------------------------------------------------------------

* SW must be set within 3 ns of the step and stay above VDD/2 from 1 ns
* after its first rise to 6 ns into the step.
.control
set num_threads=1
save v(sw50) v(sw100) v(sw200) v(sw300) v(xd50.vdd) v(xd100.vdd) v(xd200.vdd) v(xd300.vdd)
tran 2p 112n 0 20p
let held = 1

let half = v(xd50.vdd)[0] / 2
meas tran first when v(sw50)=$&half rise=1 from=100n
let delay = (first - 100n) * 1e9
let from = first + 1n
meas tran low min v(sw50) from=$&from to=106n
let margin = low - half
if margin lt 0 or delay gt 3
  let held = 0
end
echo "set_delay_50mv_ns = $&delay"
echo "sw_low_50mv_v = $&low"

let half = v(xd100.vdd)[0] / 2
meas tran first when v(sw100)=$&half rise=1 from=100n
let delay = (first - 100n) * 1e9
let from = first + 1n
meas tran low min v(sw100) from=$&from to=106n
let margin = low - half
if margin lt 0 or delay gt 3
  let held = 0
end
echo "set_delay_100mv_ns = $&delay"
echo "sw_low_100mv_v = $&low"

let half = v(xd200.vdd)[0] / 2
meas tran first when v(sw200)=$&half rise=1 from=100n
let delay = (first - 100n) * 1e9
let from = first + 1n
meas tran low min v(sw200) from=$&from to=106n
let margin = low - half
if margin lt 0 or delay gt 3
  let held = 0
end
echo "set_delay_200mv_ns = $&delay"
echo "sw_low_200mv_v = $&low"

let half = v(xd300.vdd)[0] / 2
meas tran first when v(sw300)=$&half rise=1 from=100n
let delay = (first - 100n) * 1e9
let from = first + 1n
meas tran low min v(sw300) from=$&from to=106n
let margin = low - half
if margin lt 0 or delay gt 3
  let held = 0
end
echo "set_delay_300mv_ns = $&delay"
echo "sw_low_300mv_v = $&low"

echo "sw_held = $&held"
.endc
.end
