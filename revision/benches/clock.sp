* Andecap clock block, quarter delay, gaps, edges and current

* ----------------------------------------------------------------------------
* revision/benches/clock.sp  Quarter delay, gaps and current of the clock
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Line input load
* ----------------------------------------------------------------------------

* The first stage of one line on C0 or C90, driving a further small gate
.subckt line_input A VDD VSS
XP1   Y     A     VDD   VDD sky130_fd_pr__pfet_01v8 w=2.5  l=0.15 ad=0.725 as=0.725 pd=5.58  ps=5.58
XN1   Y     A     VSS   VSS sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.363 as=0.363 pd=3.08  ps=3.08
XP2   YB    Y     VDD   VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XN2   YB    Y     VSS   VSS sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
.ends line_input

* ----------------------------------------------------------------------------
* Supplies, clock and bias
* ----------------------------------------------------------------------------

* The clock block has a supply of its own, so that its current leaves out
* the filter and the line inputs' own stages
VDD   VDDS  0     {vdd}
RDD   VDDS  VDD   1
VCK   VCKS  0     {vdd}
RCK   VCKS  VDDC  1

VCLK  CLKS  0     PULSE(0 {vdd} 0 100p 100p 0.9n 2n)
RCLK  CLKS  CLK   200

IBIAS VDD   IBIAS 10u
CBIAS IBIAS 0     0.5p
VHIGH HIGH  0     {vdd}
VLOW  LOW   0     0

* ----------------------------------------------------------------------------
* Filter, clock block and loads
* ----------------------------------------------------------------------------

XFILT VDD VFILT HIGH LOW LOW LOW LOW HIGH IBIAS VBN VBP IBA 0 andecap_filter
RIBA  VDD   IBA   10k

XCLK  CLK C0 C90 VBN VDDC 0 andecap_clock

* Constant and variable line on each clock
XL0C  C0    VDD   0 line_input
XL0V  C0    VDD   0 line_input
XL90C C90   VDD   0 line_input
XL90V C90   VDD   0 line_input

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------

* C0 follows CLK, so the CLK edge at 20.05 ns gives the first C0 rise after
* 20 ns. The falling CLK edge is timed by the first ramp and the rising
* edge by the second.
.control
set num_threads=1
save v(vddc) v(clk) v(c0) v(c90) v(vbn) i(vck)
tran 1p 30n 0 1p

let vsupply = v(vddc)[0]
let half = vsupply / 2
let low = vsupply * 0.1
let high = vsupply * 0.9
set half = "$&half"
set low = "$&low"
set high = "$&high"

* Decision times
* Each measure starts from zero, so that one that fails is caught here
* instead of keeping an earlier value.
let t0r = 0
let t90r = 0
let t0f = 0
let t90f = 0
let t0n = 0
meas tran t0r when v(c0)=$half rise=1 td=20n
set t0r = "$&t0r"
meas tran t90r when v(c90)=$half rise=1 td=$t0r
meas tran t0f when v(c0)=$half fall=1 td=$t0r
set t0f = "$&t0f"
meas tran t90f when v(c90)=$half fall=1 td=$t0f
meas tran t0n when v(c0)=$half rise=1 td=$t0f
let found = (t0r gt 0) & (t90r gt 0) & (t0f gt 0) & (t90f gt 0) & (t0n gt 0)
if found eq 0
  echo "error: a clock edge was not found"
  quit 1
end

* Quarter delay and gaps
let d_rise = (t90r - t0r) * 1e9
let d_fall = (t90f - t0f) * 1e9
let gap_d = d_rise
if d_fall gt d_rise
  let gap_d = d_fall
end
let gap_high = (t0f - t90r) * 1e9
let gap_low = (t0n - t90f) * 1e9
let gap_rest = gap_high
if gap_low gt gap_high
  let gap_rest = gap_low
end
let duty_c0 = (t0f - t0r) / (t0n - t0r)
echo "d_rise_ns = $&d_rise"
echo "d_fall_ns = $&d_fall"
echo "gap_d_ns = $&gap_d"
echo "gap_rest_ns = $&gap_rest"
echo "c0_duty = $&duty_c0"

* Latency from CLK to C0
let tclk = 0
meas tran tclk when v(clk)=$half rise=1 td=20n
let c0_latency = (t0r - tclk) * 1e9
echo "c0_latency_ns = $&c0_latency"

* Edge times, 10 to 90 %
let c0_rise = 0
let c0_fall = 0
let c90_rise = 0
let c90_fall = 0
let start = t0r - 150p
set start = "$&start"
meas tran c0_rise trig v(c0) val=$low rise=1 td=$start targ v(c0) val=$high rise=1 td=$start
let start = t0f - 150p
set start = "$&start"
meas tran c0_fall trig v(c0) val=$high fall=1 td=$start targ v(c0) val=$low fall=1 td=$start
let start = t90r - 150p
set start = "$&start"
meas tran c90_rise trig v(c90) val=$low rise=1 td=$start targ v(c90) val=$high rise=1 td=$start
let start = t90f - 150p
set start = "$&start"
meas tran c90_fall trig v(c90) val=$high fall=1 td=$start targ v(c90) val=$low fall=1 td=$start
let edges = (c0_rise gt 0) & (c0_fall gt 0) & (c90_rise gt 0) & (c90_fall gt 0)
if edges eq 0
  echo "error: an edge did not swing from 10 to 90 %"
  quit 1
end
let c0_rise_ps = c0_rise * 1e12
let c0_fall_ps = c0_fall * 1e12
let c90_rise_ps = c90_rise * 1e12
let c90_fall_ps = c90_fall * 1e12
echo "c0_rise_ps = $&c0_rise_ps"
echo "c0_fall_ps = $&c0_fall_ps"
echo "c90_rise_ps = $&c90_rise_ps"
echo "c90_fall_ps = $&c90_fall_ps"

* Swing and bias ripple
meas tran c90_min min v(c90) from=20n to=30n
meas tran c90_max max v(c90) from=20n to=30n
meas tran vbn_min min v(vbn) from=20n to=30n
meas tran vbn_max max v(vbn) from=20n to=30n
let vbn_ripple_mv = (vbn_max - vbn_min) * 1e3
echo "c90_min_v = $&c90_min"
echo "c90_max_v = $&c90_max"
echo "vbn_ripple_mv = $&vbn_ripple_mv"

* Supply current over five periods
meas tran iclock avg i(vck) from=20n to=30n
let idd_ua = -iclock * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end
