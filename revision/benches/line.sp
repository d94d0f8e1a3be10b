* Andecap delay lines, both pairs, against their supply

* ----------------------------------------------------------------------------
* line.sp  Delay line timing, slope, hysteresis and current
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supply, bias and filter at code 16
* ----------------------------------------------------------------------------

.param clock=1 tstep=1u

* Rail with the other on-chip decoupling
VSUP  VSUP  0     {vdd}
RSUP  VSUP  VDD   0.1
CSUP  VDD   0     400p
IBIAS VDD   IBIAS 10u
CBIAS IBIAS 0     0.5p
VHIGH HIGHS 0     {vdd}
RHIGH HIGHS HIGH  1k
VLOW  LOWS  0     0
RLOW  LOWS  LOW   1k

XFILT VDD VFILT HIGH LOW LOW LOW LOW HIGH IBIAS VBN VBP IBA 0 andecap_filter
RIBA  VDD   IBA   10k

* ----------------------------------------------------------------------------
* Clocks
* ----------------------------------------------------------------------------

* Each clock through 200 ohm and two inverters, as the clock block will drive
* it, with its estimated 12 fF of wiring
VC0   C0S   0     PULSE(0 {vdd*clock} 0.3n 60p 60p 0.94n 2n)
RC0   C0S   C0I   200
XC0AP C0A   C0I   VDD VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC0AN C0A   C0I   0   0   sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XC0BP C0    C0A   VDD VDD sky130_fd_pr__pfet_01v8 w=4   l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XC0BN C0    C0A   0   0   sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
CWC0  C0    0     12f

VC90  C90S  0     PULSE(0 {vdd*clock} 0.8n 60p 60p 0.94n 2n)
RC90  C90S  C90I  200
XC9AP C90A  C90I  VDD VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC9AN C90A  C90I  0   0   sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XC9BP C90   C90A  VDD VDD sky130_fd_pr__pfet_01v8 w=4   l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XC9BN C90   C90A  0   0   sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
CWC90 C90   0     12f

* ----------------------------------------------------------------------------
* Both lines
* ----------------------------------------------------------------------------

* Zero-volt probes read each line's supply current, and the current that its
* clock inverters and steering gates draw from VDD
VPRC  VFILT VFC   0
VPRV  VDD   VDV   0
VPDC  VDD   VDC   0
VPDV  VDD   VDD2  0
XLCON C0 C90 CO0P CO0N CO90P CO90N VFC VFC 0    VBP VBN 0   VDC  0 andecap_delay_line
XLVAR C0 C90 VO0P VO0N VO90P VO90N VDV FORCE TEST VBP VBN HYS VDD2 0 andecap_delay_line

* FORCE follows VFILT plus a stepped offset, through the 10 ohm tester source:
* 0, +10 and -10 mV, then 0 and +20 mV with HYS high, then -50, -100, -200
* and -300 mV, each held for 8 ns
VSTEP STEP  0     PWL(0 0 58n 0 58.01n 0.01 66n 0.01 66.01n -0.01 74n -0.01
+                     74.01n 0 82n 0 82.01n 0.02 90n 0.02 90.01n -0.05 98n -0.05
+                     98.01n -0.1 106n -0.1 106.01n -0.2 114n -0.2 114.01n -0.3 122n -0.3)
VTAU  STEP  TAU   PWL(0 0 {tstep} 0 {tstep+2p} 0.01)
EFRC  FRCS  TAU   VFILT 0 1
RFRC  FRCS  FORCE 10
VTEST TESTS 0     PWL(0 0 49.9n 0 50n {vdd})
RTEST TESTS TEST  1k
VHYS  HYSS  0     PWL(0 0 73.9n 0 74n {vdd} 89.9n {vdd} 90n 0)
RHYS  HYSS  HYS   1k

* ----------------------------------------------------------------------------
* Arbiter input loads
* ----------------------------------------------------------------------------

* One arbiter input nfet and one dummy pfet gate on every line output
.subckt arbiter_load IN VDD VSS
XLN   VSS   IN    VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XLP   VDD   IN    VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends arbiter_load

XLDC0P  CO0P  VDD 0 arbiter_load
XLDC0N  CO0N  VDD 0 arbiter_load
XLDC90P CO90P VDD 0 arbiter_load
XLDC90N CO90N VDD 0 arbiter_load
XLDV0P  VO0P  VDD 0 arbiter_load
XLDV0N  VO0N  VDD 0 arbiter_load
XLDV90P VO90P VDD 0 arbiter_load
XLDV90N VO90N VDD 0 arbiter_load

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------

.control
set num_threads=1
save v(vdd) v(vfilt) v(vbp) v(c0) v(c90) i(vprc) i(vprv) i(vpdc) i(vpdv)
save v(xlcon.r0p) v(xlcon.r0n)
save @m.xlcon.xs0.msky130_fd_pr__pfet_01v8[id]
save v(co0p) v(co0n) v(co90p) v(co90n) v(vo0p) v(vo0n) v(vo90p) v(vo90n)
save v(xlcon.vl) v(xlcon.d0) v(xlcon.s0p) v(xlvar.vl) v(xlvar.d0) v(xlvar.s0p)
save @m.xlcon.xs0.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xlvar.xs0.msky130_fd_pr__pfet_01v8[vdsat]
tran 1p 122n 0 5p
let halfv = v(vdd)[0] / 2
set half = "$&halfv"

* ----------------------------------------------------------------------------
* Rest: currents, bias, output settling and reset
* ----------------------------------------------------------------------------

meas tran iconst avg i(vprc) from=40n to=48n
meas tran ivar avg i(vprv) from=40n to=48n
meas tran iclkc avg i(vpdc) from=40n to=48n
meas tran iclkv avg i(vpdv) from=40n to=48n
meas tran istarve avg @m.xlcon.xs0.msky130_fd_pr__pfet_01v8[id] from=40n to=48n
meas tran vfilt avg v(vfilt) from=40n to=48n
meas tran vddrest avg v(vdd) from=40n to=48n
meas tran vbprest avg v(vbp) from=40n to=48n
let iconst_ua = iconst * 1e6
let ivar_ua = ivar * 1e6
let rest_mv = (vddrest - vfilt) * 1e3
echo "vdd_minus_vfilt_mv = $&rest_mv"
echo "vbp_rest_v = $&vbprest"
echo "constant_current_ua = $&iconst_ua"
echo "variable_current_ua = $&ivar_ua"
let iclkc_ua = iclkc * 1e6
let iclkv_ua = iclkv * 1e6
let istarve_ua = abs(istarve) * 1e6
echo "constant_vdd_current_ua = $&iclkc_ua"
echo "variable_vdd_current_ua = $&iclkv_ua"
echo "starving_current_ua = $&istarve_ua"

* Settling is read at 90 % of VL, and reset from the edge that ends the
* window to the output's fall through half of VDD
meas tran l0p  when v(c0)=$half rise=1 td=45n
meas tran l0n  when v(c0)=$half fall=1 td=45n
meas tran l90p when v(c90)=$half rise=1 td=45n
meas tran l90n when v(c90)=$half fall=1 td=45n
meas tran e0p  when v(c0)=$half fall=1 td=l0p
meas tran e0n  when v(c0)=$half rise=1 td=l0n
meas tran e90p when v(c90)=$half fall=1 td=l90p
meas tran e90n when v(c90)=$half rise=1 td=l90n
meas tran vlc avg v(xlcon.vl) from=40n to=48n
let high = 0.9 * vlc
set high = "$&high"
foreach hl 0p 0n 90p 90n
  let launch = l{$hl}
  let ending = e{$hl}
  set launch = "$&launch"
  set ending = "$&ending"
  meas tran ts when v(co{$hl})=$high rise=1 td=$launch
  meas tran tr when v(co{$hl})=$half fall=1 td=$ending
  let settle = (ts - launch) * 1e12
  let reset = (tr - ending) * 1e12
  echo "settle_{$hl}_ps = $&settle"
  echo "reset_{$hl}_ps = $&reset"
end

* Ramp start on the constant line: the ramp level at its launch and its rise
* over the next two 50 ps. A drain that shared charge onto the ramp would
* make the first rise larger than the second. The P halves release about
* 25 ps after the launch, through the local inverter.
foreach hl 0p 0n
  let launch = l{$hl}
  let mid = l{$hl} + 50p
  let late = l{$hl} + 100p
  set launch = "$&launch"
  set mid = "$&mid"
  set late = "$&late"
  meas tran vst find v(xlcon.r{$hl}) at=$launch
  meas tran vmid find v(xlcon.r{$hl}) at=$mid
  meas tran vlate find v(xlcon.r{$hl}) at=$late
  let vst_mv = vst * 1e3
  let first_mv = (vmid - vst) * 1e3
  let second_mv = (vlate - vmid) * 1e3
  echo "ramp_start_{$hl}_mv = $&vst_mv"
  echo "ramp_rise_first_{$hl}_mv = $&first_mv"
  echo "ramp_rise_second_{$hl}_mv = $&second_mv"
end

* ----------------------------------------------------------------------------
* Timing against FORCE
* ----------------------------------------------------------------------------

* Each FORCE level is held for 8 ns and read from 5 ns after its step. Each
* half-line is timed from its first launch edge in the window. An output
* that does not rise within its 1 ns window is given the window length.
foreach hl 0p 0n 90p 90n
  let cd = vector(10) * 0
  let vd = vector(10) * 0
  let k = 0
  foreach start 45n 55n 63n 71n 79n 87n 95n 103n 111n 119n
    meas tran l0p  when v(c0)=$half rise=1 td=$start
    meas tran l0n  when v(c0)=$half fall=1 td=$start
    meas tran l90p when v(c90)=$half rise=1 td=$start
    meas tran l90n when v(c90)=$half fall=1 td=$start
    let launch = l{$hl}
    let window = launch + 1n
    set launch = "$&launch"
    set window = "$&window"
    let dc = 1000
    let dv = 1000
    meas tran pc max v(co{$hl}) from=$launch to=$window
    meas tran pv max v(vo{$hl}) from=$launch to=$window
    if pc gt halfv
      meas tran tc when v(co{$hl})=$half rise=1 td=$launch
      let dc = (tc - launch) * 1e12
    end
    if pv gt halfv
      meas tran tv when v(vo{$hl})=$half rise=1 td=$launch
      let dv = (tv - launch) * 1e12
    end
    let cd[k] = dc
    let vd[k] = dv
    let k = k + 1
  end

  let traverse = cd[0]
  let lead = cd[0] - vd[0]
  echo "traverse_{$hl}_ps = $&traverse"
  echo "lead_{$hl}_ps = $&lead"

* Both lines share VBP, which the variable line's gate capacitance drags
* along with FORCE for tens of ns, so every figure below is taken from the
* lag of the variable line behind the constant line in the same window.
  let lag = vd - cd

* Positive slope: the variable line falls behind as FORCE falls
  let slope = (lag[3] - lag[2]) / 20
  echo "slope_{$hl}_ps_per_mv = $&slope"

* Hysteresis as the FORCE rise that brings the HYS-high lag back to the
* HYS-low lag at the same FORCE
  let h = 20 * (lag[4] - lag[1]) / (lag[4] - lag[5])
  echo "hysteresis_{$hl}_mv = $&h"

  let j = 6
  foreach droop 50 100 200 300
    let lagj = lag[j]
    if vd[j] ge 1000
      let lagj = 1000
    end
    echo "lag_{$hl}_{$droop}mv_ps = $&lagj"
    let j = j + 1
  end
end

* ----------------------------------------------------------------------------
* Starving device headroom
* ----------------------------------------------------------------------------

* Read on 0P when its sense stage trips: the constant line at rest, and the
* variable line 300 mV below VFILT. A ramp that never trips is read at the
* end of its window.
meas tran hl when v(c0)=$half rise=1 td=45n
meas tran tsense when v(xlcon.s0p)=$half fall=1 td=45n
meas tran vlc find v(xlcon.vl) at=tsense
meas tran vdc find v(xlcon.d0) at=tsense
meas tran vsatc find @m.xlcon.xs0.msky130_fd_pr__pfet_01v8[vdsat] at=tsense
let vdsc = vlc - vdc
let vsatc = abs(vsatc)
echo "headroom_const_vds_v = $&vdsc"
echo "headroom_const_vdsat_v = $&vsatc"

meas tran hl when v(c0)=$half rise=1 td=119n
let tsense = hl + 1n
let tripped = 0
set from = "$&hl"
set to = "$&tsense"
meas tran smin min v(xlvar.s0p) from=$from to=$to
if smin lt halfv
  meas tran tsense when v(xlvar.s0p)=$half fall=1 td=$from
  let tripped = 1
end
meas tran vlv find v(xlvar.vl) at=tsense
meas tran vdv find v(xlvar.d0) at=tsense
meas tran vsatv find @m.xlvar.xs0.msky130_fd_pr__pfet_01v8[vdsat] at=tsense
let vdsv = vlv - vdv
let vsatv = abs(vsatv)
echo "headroom_var300_tripped = $&tripped"
echo "headroom_var300_vds_v = $&vdsv"
echo "headroom_var300_vdsat_v = $&vsatv"

* ----------------------------------------------------------------------------
* Supply time constant
* ----------------------------------------------------------------------------

* Clock held, FORCE lowered by 10 mV at 52 ns
alterparam clock = 0
alterparam tstep = 52n
reset
save v(xlvar.vl)
tran 1p 53n 51.9n 2p
meas tran vl0 find v(xlvar.vl) at=51.99n
meas tran vl1 find v(xlvar.vl) at=52.99n
let vl63 = vl0 + 0.632 * (vl1 - vl0)
set vl63 = "$&vl63"
meas tran t63 when v(xlvar.vl)=$vl63 cross=1 td=52n
let tau_ps = (t63 - 52n) * 1e12
echo "supply_tau_ps = $&tau_ps"
.endc
.end
