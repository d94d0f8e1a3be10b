* Andecap delay line against its supply

* ----------------------------------------------------------------------------
* Detector in test mode, variable line on FORCE
* ----------------------------------------------------------------------------

.include $ROOT/cells/andecap_detector.spice
.param offset=0

VDD   VDD   0 {vdd}
VCLK  CLKS  0 PULSE(0 {vdd} 0 100p 100p 0.9n 2n)
RCLK  CLKS  CLK 200
IBIAS VDD   IBIAS 10u
CBIAS IBIAS 0 0.5p
VFRC  FRCS  0 {vdd + offset}
RFRC  FRCS  FORCE 10
VCODE CODE  0 {vdd}
VZERO ZERO  0 0
CSW   SW    0 20f
XDET  VDD 0 CLK IBIAS CODE ZERO ZERO ZERO ZERO VDD FORCE SW SWB andecap_detector

* ----------------------------------------------------------------------------
* Lead at rest, then slope around the trip point
* ----------------------------------------------------------------------------

.control
set num_threads=1
save v(vdd) v(clk) v(xdet.ckp) v(xdet.ckn) v(xdet.inp) v(xdet.inn) v(xdet.vfilt)

* FORCE at VDD
tran 2p 130n 0 50p
let half = v(vdd)[0] / 2
set half = "$&half"
meas tran cr trig v(clk) val=$half rise=60 targ v(xdet.ckp) val=$half rise=60
meas tran cf trig v(clk) val=$half fall=60 targ v(xdet.ckn) val=$half rise=60
meas tran vr trig v(clk) val=$half rise=60 targ v(xdet.inp) val=$half rise=60
meas tran vf trig v(clk) val=$half fall=60 targ v(xdet.inn) val=$half rise=60
meas tran vfilt find v(xdet.vfilt) at=120n
let drop = v(vdd)[0] - vfilt
let lead_rise = (cr - vr) * 1e12
let lead_fall = (cf - vf) * 1e12
let delay_constant = cr * 1e12
let drop_mv = drop * 1e3
set lead_rise = "$&lead_rise"
set lead_fall = "$&lead_fall"
set delay_constant = "$&delay_constant"
set drop_mv = "$&drop_mv"
set drop = "$&drop"

* FORCE 10 mV either side of VFILT
let offset = -$drop - 10m
alterparam offset = $&offset
reset
tran 2p 130n 0 50p
meas tran lowr trig v(clk) val=$half rise=60 targ v(xdet.inp) val=$half rise=60
meas tran lowf trig v(clk) val=$half fall=60 targ v(xdet.inn) val=$half rise=60
set lowr = "$&lowr"
set lowf = "$&lowf"
let offset = -$drop + 10m
alterparam offset = $&offset
reset
tran 2p 130n 0 50p
meas tran highr trig v(clk) val=$half rise=60 targ v(xdet.inp) val=$half rise=60
meas tran highf trig v(clk) val=$half fall=60 targ v(xdet.inn) val=$half rise=60

* Positive slope: the variable line speeds up with its supply
let slope_rise = ($lowr - highr) * 1e12 / 20
let slope_fall = ($lowf - highf) * 1e12 / 20
echo "slope_rise_ps_per_mv = $&slope_rise"
echo "slope_fall_ps_per_mv = $&slope_fall"
echo "lead_rise_ps = $lead_rise"
echo "lead_fall_ps = $lead_fall"
echo "delay_constant_ps = $delay_constant"
echo "filter_drop_mv = $drop_mv"
.endc
.end
