* Andecap phase comparator, thresholds, delays and clock loss

* ----------------------------------------------------------------------------
* benches/comparator.sp  Arbiter thresholds, state delays, clock loss
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Line-like pin drivers
* ----------------------------------------------------------------------------

.subckt edge A Y VDD VSS
XP1 YB A  VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN1 YB A  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2 Y  YB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2 Y  YB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends edge

* ----------------------------------------------------------------------------
* Pattern
* ----------------------------------------------------------------------------

* CLKD rises at t0 + k*per and falls nar later. The narrow pulse is the
* doubler's at fast and tt, 0.25 ns, and 0.5 ns at the slow supply. Arbiter A decides on each
* rise and arbiter B on each fall. The variable pins follow the constant
* ones by a0 and b0 ps on the first period and by s or -s on the others
* (A sets, B clears, A sets, B holds, A clears, B sets, then all set). The
* edges stop after the eighth fall with CKN high, and the state must clear.
.param t0  = 1n
.param per = 1n
.param nar = {vdd > 1.7 ? 0.25n : 0.5n}
.param tr  = 40p
.param s   = 15
.param a0  = 15
.param b0  = -15

* Start state (st), power-up ramp (pu) and CLKD held low from the start (bl)
.param st  = 0
.param pu  = 0
.param bl  = 0
.param tpu = 10n

VDD   VDD   0 PWL(0 {vdd*(1-pu)} {tpu} {vdd})
VCMP  VDDC  0 PWL(0 {vdd*(1-pu)} {tpu} {vdd})

VCA  CA  0 PWL({0} {0}
+ {t0} {0}  {t0+tr} {vdd}  {t0+nar} {vdd}  {t0+nar+tr} {0}
+ {t0+1*per} {0}  {t0+1*per+tr} {vdd}  {t0+1*per+nar} {vdd}  {t0+1*per+nar+tr} {0}
+ {t0+2*per} {0}  {t0+2*per+tr} {vdd}  {t0+2*per+nar} {vdd}  {t0+2*per+nar+tr} {0}
+ {t0+3*per} {0}  {t0+3*per+tr} {vdd}  {t0+3*per+nar} {vdd}  {t0+3*per+nar+tr} {0}
+ {t0+4*per} {0}  {t0+4*per+tr} {vdd}  {t0+4*per+nar} {vdd}  {t0+4*per+nar+tr} {0}
+ {t0+5*per} {0}  {t0+5*per+tr} {vdd}  {t0+5*per+nar} {vdd}  {t0+5*per+nar+tr} {0}
+ {t0+6*per} {0}  {t0+6*per+tr} {vdd}  {t0+6*per+nar} {vdd}  {t0+6*per+nar+tr} {0}
+ {t0+7*per} {0}  {t0+7*per+tr} {vdd}  {t0+7*per+nar} {vdd}  {t0+7*per+nar+tr} {0}
+ )

VCB  CB  0 PWL({0} {bl*vdd}
+ {t0} {bl*vdd}  {t0+tr} {0}  {t0+nar} {0}  {t0+nar+tr} {vdd}
+ {t0+1*per} {vdd}  {t0+1*per+tr} {0}  {t0+1*per+nar} {0}  {t0+1*per+nar+tr} {vdd}
+ {t0+2*per} {vdd}  {t0+2*per+tr} {0}  {t0+2*per+nar} {0}  {t0+2*per+nar+tr} {vdd}
+ {t0+3*per} {vdd}  {t0+3*per+tr} {0}  {t0+3*per+nar} {0}  {t0+3*per+nar+tr} {vdd}
+ {t0+4*per} {vdd}  {t0+4*per+tr} {0}  {t0+4*per+nar} {0}  {t0+4*per+nar+tr} {vdd}
+ {t0+5*per} {vdd}  {t0+5*per+tr} {0}  {t0+5*per+nar} {0}  {t0+5*per+nar+tr} {vdd}
+ {t0+6*per} {vdd}  {t0+6*per+tr} {0}  {t0+6*per+nar} {0}  {t0+6*per+nar+tr} {vdd}
+ {t0+7*per} {vdd}  {t0+7*per+tr} {0}  {t0+7*per+nar} {0}  {t0+7*per+nar+tr} {vdd}
+ )

VIA  IA  0 PWL({0} {0}
+ {t0+a0*1p} {0}  {t0+a0*1p+tr} {vdd}  {t0+nar+b0*1p} {vdd}  {t0+nar+b0*1p+tr} {0}
+ {t0+1*per+s*1p} {0}  {t0+1*per+s*1p+tr} {vdd}  {t0+1*per+nar+s*1p} {vdd}  {t0+1*per+nar+s*1p+tr} {0}
+ {t0+2*per-s*1p} {0}  {t0+2*per-s*1p+tr} {vdd}  {t0+2*per+nar+s*1p} {vdd}  {t0+2*per+nar+s*1p+tr} {0}
+ {t0+3*per+s*1p} {0}  {t0+3*per+s*1p+tr} {vdd}  {t0+3*per+nar+s*1p} {vdd}  {t0+3*per+nar+s*1p+tr} {0}
+ {t0+4*per+s*1p} {0}  {t0+4*per+s*1p+tr} {vdd}  {t0+4*per+nar+s*1p} {vdd}  {t0+4*per+nar+s*1p+tr} {0}
+ {t0+5*per+s*1p} {0}  {t0+5*per+s*1p+tr} {vdd}  {t0+5*per+nar+s*1p} {vdd}  {t0+5*per+nar+s*1p+tr} {0}
+ {t0+6*per+s*1p} {0}  {t0+6*per+s*1p+tr} {vdd}  {t0+6*per+nar+s*1p} {vdd}  {t0+6*per+nar+s*1p+tr} {0}
+ {t0+7*per+s*1p} {0}  {t0+7*per+s*1p+tr} {vdd}  {t0+7*per+nar+s*1p} {vdd}  {t0+7*per+nar+s*1p+tr} {0}
+ )

VIB  IB  0 PWL({0} {bl*vdd}
+ {t0+a0*1p} {bl*vdd}  {t0+a0*1p+tr} {0}  {t0+nar+b0*1p} {0}  {t0+nar+b0*1p+tr} {vdd}
+ {t0+1*per+s*1p} {vdd}  {t0+1*per+s*1p+tr} {0}  {t0+1*per+nar+s*1p} {0}  {t0+1*per+nar+s*1p+tr} {vdd}
+ {t0+2*per-s*1p} {vdd}  {t0+2*per-s*1p+tr} {0}  {t0+2*per+nar+s*1p} {0}  {t0+2*per+nar+s*1p+tr} {vdd}
+ {t0+3*per+s*1p} {vdd}  {t0+3*per+s*1p+tr} {0}  {t0+3*per+nar+s*1p} {0}  {t0+3*per+nar+s*1p+tr} {vdd}
+ {t0+4*per+s*1p} {vdd}  {t0+4*per+s*1p+tr} {0}  {t0+4*per+nar+s*1p} {0}  {t0+4*per+nar+s*1p+tr} {vdd}
+ {t0+5*per+s*1p} {vdd}  {t0+5*per+s*1p+tr} {0}  {t0+5*per+nar+s*1p} {0}  {t0+5*per+nar+s*1p+tr} {vdd}
+ {t0+6*per+s*1p} {vdd}  {t0+6*per+s*1p+tr} {0}  {t0+6*per+nar+s*1p} {0}  {t0+6*per+nar+s*1p+tr} {vdd}
+ {t0+7*per+s*1p} {vdd}  {t0+7*per+s*1p+tr} {0}  {t0+7*per+nar+s*1p} {0}  {t0+7*per+nar+s*1p+tr} {vdd}
+ )

XE1   CA    CKPD  VDD 0 edge
XE2   CB    CKND  VDD 0 edge
XE3   IA    INPD  VDD 0 edge
XE4   IB    INND  VDD 0 edge

* Zero-volt sources read each pin's charge
VMCKP CKPD  CKP   0
VMCKN CKND  CKN   0
VMINP INPD  INP   0
VMINN INND  INN   0

XCMP  CKP CKN INP INN SW SWB DUMP VDDC 0 andecap_comparator

* Array first stage and filter hysteresis segment
CSW   SW    0 30f
CDUMP DUMP  0 20f
CSWB  SWB   0 5f

* The state and the clock-loss pump start where each run needs them, since
* the operating point is taken with the clock still.
.ic v(xcmp.state) = {st*vdd}   v(xcmp.state_n) = {(1-st)*vdd}
+   v(xcmp.keep) = {(1-pu)*vdd} v(xcmp.pump_p)  = {(1-pu)*vdd}
+   v(xcmp.pump_n) = {(1-pu)*vdd}

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------

.control
set num_threads=1
save v(vddc) v(ckp) v(ckn) v(sw) v(dump) v(xcmp.set_a_n) v(xcmp.set_b_n) i(vcmp) i(vmckp) i(vmckn) i(vminp) i(vminn)

* Pin loads and current at rest, every variable edge early
alterparam s = -15
alterparam a0 = -40
alterparam b0 = -40
reset
tran 1p 3n 0 5p
let vsupply = v(vddc)[0]
let half = vsupply / 2
set vsupply = "$&vsupply"
set half = "$&half"

* Windows for the first rise and the first fall
let narrow = 0.25e-9
if $vsupply lt 1.7
  let narrow = 0.5e-9
end
let fall = 1e-9 + narrow
let fall_early = fall - 0.05e-9
let fall_late = fall + 0.35e-9
set fall = "$&fall"
set fall_early = "$&fall_early"
set fall_late = "$&fall_late"

meas tran qckp integ i(vmckp) from=0.9n to=$fall_early
meas tran qinp integ i(vminp) from=0.9n to=$fall_early
meas tran qckn integ i(vmckn) from=$fall_early to=1.95n
meas tran qinn integ i(vminn) from=$fall_early to=1.95n
meas tran irest avg i(vcmp) from=1.95n to=2.95n
let cin_ckp_ff = qckp / $vsupply * 1e15
let cin_inp_ff = qinp / $vsupply * 1e15
let cin_ckn_ff = qckn / $vsupply * 1e15
let cin_inn_ff = qinn / $vsupply * 1e15
echo "cin_ckp_ff = $&cin_ckp_ff"
echo "cin_inp_ff = $&cin_inp_ff"
echo "cin_ckn_ff = $&cin_ckn_ff"
echo "cin_inn_ff = $&cin_inn_ff"
let idd_rest_ua = -irest * 1e6
echo "idd_rest_ua = $&idd_rest_ua"

* Driver skew at the pins, so that each flip can also be read at the pins,
* where the drivers' own mismatch is left out
meas tran pin_a trig v(ckp) val=$half rise=1 targ v(inp) val=$half rise=1
meas tran pin_b trig v(ckn) val=$half rise=1 targ v(inn) val=$half rise=1
let driver_a = pin_a * 1e12 + 40
let driver_b = pin_b * 1e12 + 40
set driver_a = "$&driver_a"
set driver_b = "$&driver_b"

* Variable pins with the state set
alterparam st = 1
alterparam a0 = 40
alterparam b0 = 40
reset
tran 1p 2n 0 5p
meas tran qinp integ i(vminp) from=0.9n to=$fall_early
meas tran qinn integ i(vminn) from=$fall_early to=1.95n
let cin_inp_set_ff = qinp / $vsupply * 1e15
let cin_inn_set_ff = qinn / $vsupply * 1e15
echo "cin_inp_set_ff = $&cin_inp_set_ff"
echo "cin_inn_set_ff = $&cin_inn_set_ff"

* Flip skews, bisected over -20 to 20 ps in eight halvings (0.16 ps). Case 1
* is A on the first rise with SW low, case 2 the same with SW high. Case 3
* is B on the first fall after A has cleared, case 4 after A has set.
foreach case 1 2 3 4
  set low = -20
  set high = 20
  repeat 8
    let mid = ($low + $high) / 2
    set mid = "$&mid"
    if $case eq 1
      alterparam st = 0
      alterparam a0 = $mid
    end
    if $case eq 2
      alterparam st = 1
      alterparam a0 = $mid
    end
    if $case eq 3
      alterparam st = 0
      alterparam a0 = -40
      alterparam b0 = $mid
    end
    if $case eq 4
      alterparam st = 1
      alterparam a0 = 40
      alterparam b0 = $mid
    end
    reset
    tran 1p $fall_late 0 5p
    meas tran seta min v(xcmp.set_a_n) from=1n to=$fall
    meas tran setb min v(xcmp.set_b_n) from=$fall to=$fall_late
    let decided = seta
    if $case gt 2
      let decided = setb
    end
    if decided lt $half
      set high = "$mid"
    else
      set low = "$mid"
    end
  end
  let flip = ($low + $high) / 2
  set flip_$case = "$&flip"
end
echo "flip_a_ps = $flip_1"
echo "flip_a_set_ps = $flip_2"
echo "flip_b_ps = $flip_3"
echo "flip_b_set_ps = $flip_4"
let flip_a_pin_ps = $flip_1 + $driver_a
let flip_b_pin_ps = $flip_3 + $driver_b
echo "flip_a_pin_ps = $&flip_a_pin_ps"
echo "flip_b_pin_ps = $&flip_b_pin_ps"
let hyst_a_ps = $flip_1 - $flip_2
let hyst_b_ps = $flip_3 - $flip_4
echo "hyst_a_ps = $&hyst_a_ps"
echo "hyst_b_ps = $&hyst_b_ps"

* Whole pattern at the narrow pulse, variable edges 15 ps either side,
* then the clock stops
alterparam st = 0
alterparam s = 15
alterparam a0 = 15
alterparam b0 = -15
reset
tran 1p 20n 0 5p
meas tran dset_a  trig v(ckp) val=$half rise=1 targ v(sw)   val=$half rise=1
meas tran dclr_b  trig v(ckn) val=$half rise=1 targ v(sw)   val=$half fall=1
meas tran dclr_a  trig v(ckp) val=$half rise=3 targ v(sw)   val=$half fall=2
meas tran dset_b  trig v(ckn) val=$half rise=3 targ v(sw)   val=$half rise=3
meas tran pset_a  trig v(ckp) val=$half rise=1 targ v(dump) val=$half rise=1
meas tran pclr_b  trig v(ckn) val=$half rise=1 targ v(dump) val=$half fall=1
meas tran pclr_a  trig v(ckp) val=$half rise=3 targ v(dump) val=$half fall=2
meas tran pset_b  trig v(ckn) val=$half rise=3 targ v(dump) val=$half rise=3
meas tran loss    trig v(ckn) val=$half rise=8 targ v(sw)   val=$half fall=3
meas tran held    min v(sw) from=4.2n to=8.2n
meas tran icmp    avg i(vcmp) from=5n to=8n
let set_a_ps = dset_a * 1e12
let set_b_ps = dset_b * 1e12
let clear_a_ps = dclr_a * 1e12
let clear_b_ps = dclr_b * 1e12
let dump_set_a_ps = pset_a * 1e12
let dump_set_b_ps = pset_b * 1e12
let dump_clear_a_ps = pclr_a * 1e12
let dump_clear_b_ps = pclr_b * 1e12
let loss_clear_ns = loss * 1e9
let idd_droop_ua = -icmp * 1e6
echo "set_a_ps = $&set_a_ps"
echo "set_b_ps = $&set_b_ps"
echo "clear_a_ps = $&clear_a_ps"
echo "clear_b_ps = $&clear_b_ps"
echo "dump_set_a_ps = $&dump_set_a_ps"
echo "dump_set_b_ps = $&dump_set_b_ps"
echo "dump_clear_a_ps = $&dump_clear_a_ps"
echo "dump_clear_b_ps = $&dump_clear_b_ps"
echo "sw_held_v = $&held"
echo "loss_clear_ns = $&loss_clear_ns"
echo "idd_droop_ua = $&idd_droop_ua"

* Power-up ramp with CLKD held low, so CKN and INN rise with the rail
alterparam pu = 1
alterparam bl = 1
alterparam t0 = 100n
reset
tran 1p 25n 0 20p
meas tran swmax max v(sw) from=0 to=25n
meas tran dumpmax max v(dump) from=0 to=25n
echo "powerup_sw_max_v = $&swmax"
echo "powerup_dump_max_v = $&dumpmax"
.endc
.end
