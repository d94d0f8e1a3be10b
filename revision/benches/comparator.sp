* Andecap comparator revision, four arbiters writing one latch

* ----------------------------------------------------------------------------
* comparator.sp  Arbiter flips, latch timing and clock loss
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

* Arbiter 0P decides at 0, 90P at d, 0N at 1 ns and 90N at 1 + d in each
* 2 ns period, and each constant pin stays high for 1 ns. The variable pins
* lead (skm) or lag (skp) their constant pins by the skews below: period 0
* rests, period 1 sets on 0P and clears on 90P one gap d later, and the
* same on 0N and 90N, period 2 sets on 90P and 90N and clears on 0N, period
* 3 clears on 0P, and period 5 sets on 0P and 90P. The clock then stops,
* with 0P and 90P held high (high = 1) or every pin low (high = 0).
.param t0     = 1n
.param per    = 2n
.param d      = 0.4n
.param tr     = 40p
.param skp    = 15
.param skm    = -15
.param high   = 1
.param l0p    = 0
.param l90p   = {d}
.param l0n    = 1n
.param l90n   = {1n+d}

* Search for the flip skews: period 1 takes f0p to f90n
.param search = 0
.param f0p    = 0
.param f90p   = 0
.param f0n    = 0
.param f90n   = 0

* Skews by arbiter and period, in ps
.param s0p0  = {skm}
.param s0p1  = {search ? f0p : skp}
.param s0p2  = {skm}
.param s0p3  = {skm}
.param s0p4  = {skm}
.param s0p5  = {skp}

.param s90p0  = {skm}
.param s90p1  = {search ? f90p : skm}
.param s90p2  = {skp}
.param s90p3  = {skm}
.param s90p4  = {skm}
.param s90p5  = {skp}

.param s0n0  = {skm}
.param s0n1  = {search ? f0n : skp}
.param s0n2  = {skm}
.param s0n3  = {skm}
.param s0n4  = {skm}

.param s90n0  = {skm}
.param s90n1  = {search ? f90n : skm}
.param s90n2  = {skp}
.param s90n3  = {skm}
.param s90n4  = {skm}

* Pin sources
VCK0PS CK0PS 0 PWL(0 0
+ {t0+0*per+l0p} 0  {t0+0*per+l0p+tr} {vdd}  {t0+0*per+l0p+1n} {vdd}  {t0+0*per+l0p+1n+tr} 0
+ {t0+1*per+l0p} 0  {t0+1*per+l0p+tr} {vdd}  {t0+1*per+l0p+1n} {vdd}  {t0+1*per+l0p+1n+tr} 0
+ {t0+2*per+l0p} 0  {t0+2*per+l0p+tr} {vdd}  {t0+2*per+l0p+1n} {vdd}  {t0+2*per+l0p+1n+tr} 0
+ {t0+3*per+l0p} 0  {t0+3*per+l0p+tr} {vdd}  {t0+3*per+l0p+1n} {vdd}  {t0+3*per+l0p+1n+tr} 0
+ {t0+4*per+l0p} 0  {t0+4*per+l0p+tr} {vdd}  {t0+4*per+l0p+1n} {vdd}  {t0+4*per+l0p+1n+tr} 0
+ {t0+5*per+l0p} 0  {t0+5*per+l0p+tr} {vdd}  {t0+5*per+l0p+1n} {vdd}  {t0+5*per+l0p+1n+tr} {vdd*(1-high)}
+ )
VIN0PS IN0PS 0 PWL(0 0
+ {t0+0*per+l0p+s0p0*1p} 0  {t0+0*per+l0p+s0p0*1p+tr} {vdd}  {t0+0*per+l0p+1n} {vdd}  {t0+0*per+l0p+1n+tr} 0
+ {t0+1*per+l0p+s0p1*1p} 0  {t0+1*per+l0p+s0p1*1p+tr} {vdd}  {t0+1*per+l0p+1n} {vdd}  {t0+1*per+l0p+1n+tr} 0
+ {t0+2*per+l0p+s0p2*1p} 0  {t0+2*per+l0p+s0p2*1p+tr} {vdd}  {t0+2*per+l0p+1n} {vdd}  {t0+2*per+l0p+1n+tr} 0
+ {t0+3*per+l0p+s0p3*1p} 0  {t0+3*per+l0p+s0p3*1p+tr} {vdd}  {t0+3*per+l0p+1n} {vdd}  {t0+3*per+l0p+1n+tr} 0
+ {t0+4*per+l0p+s0p4*1p} 0  {t0+4*per+l0p+s0p4*1p+tr} {vdd}  {t0+4*per+l0p+1n} {vdd}  {t0+4*per+l0p+1n+tr} 0
+ {t0+5*per+l0p+s0p5*1p} 0  {t0+5*per+l0p+s0p5*1p+tr} {vdd}  {t0+5*per+l0p+1n} {vdd}  {t0+5*per+l0p+1n+tr} {vdd*(1-high)}
+ )

VCK90PS CK90PS 0 PWL(0 0
+ {t0+0*per+l90p} 0  {t0+0*per+l90p+tr} {vdd}  {t0+0*per+l90p+1n} {vdd}  {t0+0*per+l90p+1n+tr} 0
+ {t0+1*per+l90p} 0  {t0+1*per+l90p+tr} {vdd}  {t0+1*per+l90p+1n} {vdd}  {t0+1*per+l90p+1n+tr} 0
+ {t0+2*per+l90p} 0  {t0+2*per+l90p+tr} {vdd}  {t0+2*per+l90p+1n} {vdd}  {t0+2*per+l90p+1n+tr} 0
+ {t0+3*per+l90p} 0  {t0+3*per+l90p+tr} {vdd}  {t0+3*per+l90p+1n} {vdd}  {t0+3*per+l90p+1n+tr} 0
+ {t0+4*per+l90p} 0  {t0+4*per+l90p+tr} {vdd}  {t0+4*per+l90p+1n} {vdd}  {t0+4*per+l90p+1n+tr} 0
+ {t0+5*per+l90p} 0  {t0+5*per+l90p+tr} {vdd}  {t0+5*per+l90p+1n} {vdd}  {t0+5*per+l90p+1n+tr} {vdd*(1-high)}
+ )
VIN90PS IN90PS 0 PWL(0 0
+ {t0+0*per+l90p+s90p0*1p} 0  {t0+0*per+l90p+s90p0*1p+tr} {vdd}  {t0+0*per+l90p+1n} {vdd}  {t0+0*per+l90p+1n+tr} 0
+ {t0+1*per+l90p+s90p1*1p} 0  {t0+1*per+l90p+s90p1*1p+tr} {vdd}  {t0+1*per+l90p+1n} {vdd}  {t0+1*per+l90p+1n+tr} 0
+ {t0+2*per+l90p+s90p2*1p} 0  {t0+2*per+l90p+s90p2*1p+tr} {vdd}  {t0+2*per+l90p+1n} {vdd}  {t0+2*per+l90p+1n+tr} 0
+ {t0+3*per+l90p+s90p3*1p} 0  {t0+3*per+l90p+s90p3*1p+tr} {vdd}  {t0+3*per+l90p+1n} {vdd}  {t0+3*per+l90p+1n+tr} 0
+ {t0+4*per+l90p+s90p4*1p} 0  {t0+4*per+l90p+s90p4*1p+tr} {vdd}  {t0+4*per+l90p+1n} {vdd}  {t0+4*per+l90p+1n+tr} 0
+ {t0+5*per+l90p+s90p5*1p} 0  {t0+5*per+l90p+s90p5*1p+tr} {vdd}  {t0+5*per+l90p+1n} {vdd}  {t0+5*per+l90p+1n+tr} {vdd*(1-high)}
+ )

VCK0NS CK0NS 0 PWL(0 0
+ {t0+0*per+l0n} 0  {t0+0*per+l0n+tr} {vdd}  {t0+0*per+l0n+1n} {vdd}  {t0+0*per+l0n+1n+tr} 0
+ {t0+1*per+l0n} 0  {t0+1*per+l0n+tr} {vdd}  {t0+1*per+l0n+1n} {vdd}  {t0+1*per+l0n+1n+tr} 0
+ {t0+2*per+l0n} 0  {t0+2*per+l0n+tr} {vdd}  {t0+2*per+l0n+1n} {vdd}  {t0+2*per+l0n+1n+tr} 0
+ {t0+3*per+l0n} 0  {t0+3*per+l0n+tr} {vdd}  {t0+3*per+l0n+1n} {vdd}  {t0+3*per+l0n+1n+tr} 0
+ {t0+4*per+l0n} 0  {t0+4*per+l0n+tr} {vdd}  {t0+4*per+l0n+1n} {vdd}  {t0+4*per+l0n+1n+tr} 0
+ )
VIN0NS IN0NS 0 PWL(0 0
+ {t0+0*per+l0n+s0n0*1p} 0  {t0+0*per+l0n+s0n0*1p+tr} {vdd}  {t0+0*per+l0n+1n} {vdd}  {t0+0*per+l0n+1n+tr} 0
+ {t0+1*per+l0n+s0n1*1p} 0  {t0+1*per+l0n+s0n1*1p+tr} {vdd}  {t0+1*per+l0n+1n} {vdd}  {t0+1*per+l0n+1n+tr} 0
+ {t0+2*per+l0n+s0n2*1p} 0  {t0+2*per+l0n+s0n2*1p+tr} {vdd}  {t0+2*per+l0n+1n} {vdd}  {t0+2*per+l0n+1n+tr} 0
+ {t0+3*per+l0n+s0n3*1p} 0  {t0+3*per+l0n+s0n3*1p+tr} {vdd}  {t0+3*per+l0n+1n} {vdd}  {t0+3*per+l0n+1n+tr} 0
+ {t0+4*per+l0n+s0n4*1p} 0  {t0+4*per+l0n+s0n4*1p+tr} {vdd}  {t0+4*per+l0n+1n} {vdd}  {t0+4*per+l0n+1n+tr} 0
+ )

VCK90NS CK90NS 0 PWL(0 0
+ {t0+0*per+l90n} 0  {t0+0*per+l90n+tr} {vdd}  {t0+0*per+l90n+1n} {vdd}  {t0+0*per+l90n+1n+tr} 0
+ {t0+1*per+l90n} 0  {t0+1*per+l90n+tr} {vdd}  {t0+1*per+l90n+1n} {vdd}  {t0+1*per+l90n+1n+tr} 0
+ {t0+2*per+l90n} 0  {t0+2*per+l90n+tr} {vdd}  {t0+2*per+l90n+1n} {vdd}  {t0+2*per+l90n+1n+tr} 0
+ {t0+3*per+l90n} 0  {t0+3*per+l90n+tr} {vdd}  {t0+3*per+l90n+1n} {vdd}  {t0+3*per+l90n+1n+tr} 0
+ {t0+4*per+l90n} 0  {t0+4*per+l90n+tr} {vdd}  {t0+4*per+l90n+1n} {vdd}  {t0+4*per+l90n+1n+tr} 0
+ )
VIN90NS IN90NS 0 PWL(0 0
+ {t0+0*per+l90n+s90n0*1p} 0  {t0+0*per+l90n+s90n0*1p+tr} {vdd}  {t0+0*per+l90n+1n} {vdd}  {t0+0*per+l90n+1n+tr} 0
+ {t0+1*per+l90n+s90n1*1p} 0  {t0+1*per+l90n+s90n1*1p+tr} {vdd}  {t0+1*per+l90n+1n} {vdd}  {t0+1*per+l90n+1n+tr} 0
+ {t0+2*per+l90n+s90n2*1p} 0  {t0+2*per+l90n+s90n2*1p+tr} {vdd}  {t0+2*per+l90n+1n} {vdd}  {t0+2*per+l90n+1n+tr} 0
+ {t0+3*per+l90n+s90n3*1p} 0  {t0+3*per+l90n+s90n3*1p+tr} {vdd}  {t0+3*per+l90n+1n} {vdd}  {t0+3*per+l90n+1n+tr} 0
+ {t0+4*per+l90n+s90n4*1p} 0  {t0+4*per+l90n+s90n4*1p+tr} {vdd}  {t0+4*per+l90n+1n} {vdd}  {t0+4*per+l90n+1n+tr} 0
+ )

* ----------------------------------------------------------------------------
* Comparator and its loads
* ----------------------------------------------------------------------------

* Drivers on VDD, the comparator on VDDC for its own current
VDD    VDD   0 {vdd}
VDDC   VDDC  0 {vdd}

XE0P   CK0PS  CK0PD  VDD 0 edge
XE90P  CK90PS CK90PD VDD 0 edge
XE0N   CK0NS  CK0ND  VDD 0 edge
XE90N  CK90NS CK90ND VDD 0 edge
XF0P   IN0PS  IN0PD  VDD 0 edge
XF90P  IN90PS IN90PD VDD 0 edge
XF0N   IN0NS  IN0ND  VDD 0 edge
XF90N  IN90NS IN90ND VDD 0 edge

* Pin charge
VMCK0P  CK0PD  CK0P  0
VMCK90P CK90PD CK90P 0
VMCK0N  CK0ND  CK0N  0
VMCK90N CK90ND CK90N 0
VMIN0P  IN0PD  IN0P  0
VMIN90P IN90PD IN90P 0
VMIN0N  IN0ND  IN0N  0
VMIN90N IN90ND IN90N 0

XCMP CK0P CK0N CK90P CK90N IN0P IN0N IN90P IN90N SW SWB DUMP VDDC 0 andecap_comparator

* Refill NOR and its inverter on SW
XRFP1 RF1     SW      VDD  VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRFP2 REFILL  D2      RF1  VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRFN1 REFILL  SW      0    0   sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRFN2 REFILL  D2      0    0   sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRBP  REFILLB REFILL  VDD  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRBN  REFILLB REFILL  0    0   sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* First two dump drive stages on DUMP
XD1P  D1      DUMP    VDD  VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XD1N  D1      DUMP    0    0   sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XD2P  D2      D1      VDD  VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XD2N  D2      D1      0    0   sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
CD2   D2      0       0.2p

* Filter hysteresis segment on SWB
CSWB  SWB     0       5f

* The latch starts cleared and the clock-loss hold charged, since the
* operating point is taken with every pin low.
.ic v(xcmp.state) = 0 v(xcmp.state_n) = {vdd} v(xcmp.keep) = {vdd}

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------

.control
set num_threads=1
save v(vddc) v(sw) v(dump) v(xcmp.state) v(xcmp.state_n)
+ v(xcmp.latch_set_n) v(xcmp.latch_reset_n) v(xcmp.clear_n)
+ v(ck0p) v(ck90p) v(ck0n) v(ck90n) v(in0p) v(in90p) v(in0n) v(in90n)
+ v(xcmp.xa0p.set_n) v(xcmp.xa90p.set_n) v(xcmp.xa0n.set_n) v(xcmp.xa90n.set_n)
+ v(xcmp.xa0p.reset_n) v(xcmp.xa90p.reset_n) v(xcmp.xa0n.reset_n) v(xcmp.xa90n.reset_n)
+ v(xcmp.set_pulse_0p) v(xcmp.set_pulse_90p) v(xcmp.set_pulse_0n) v(xcmp.set_pulse_90n)
+ v(xcmp.reset_pulse_0p) v(xcmp.reset_pulse_90p) v(xcmp.reset_pulse_0n) v(xcmp.reset_pulse_90n)
+ i(vddc) i(vmck0p) i(vmck90p) i(vmck0n) i(vmck90n) i(vmin0p) i(vmin90p) i(vmin0n) i(vmin90n)

* Rest, every variable edge 40 ps early and an edge every 0.5 ns
alterparam d = 0.5n
alterparam skp = -40
alterparam skm = -40
reset
tran 1p 8n 0 5p
let vsupply = v(vddc)[0]
let half = vsupply / 2
set vsupply = "$&vsupply"
set half = "$&half"
meas tran irest avg i(vddc) from=3n to=7n
let idd_rest_ua = -irest * 1e6
echo "idd_rest_ua = $&idd_rest_ua"

* Pin loads, from the charge of each rising edge in period 1
foreach a 0p 90p 0n 90n
  meas tran edge when v(ck$a)=$half rise=2
  let from = edge - 0.15e-9
  let to = edge + 0.25e-9
  set from = "$&from"
  set to = "$&to"
  meas tran qck integ i(vmck$a) from=$from to=$to
  meas tran qin integ i(vmin$a) from=$from to=$to
  let cin_ck_ff = qck / $vsupply * 1e15
  let cin_in_ff = qin / $vsupply * 1e15
  echo "cin_ck{$a}_ff = $&cin_ck_ff"
  echo "cin_in{$a}_ff = $&cin_in_ff"
end

* Flip skews of the four arbiters, bisected together over -20 to 20 ps in
* ten halvings. Each run rests for a period, then tries one skew on every
* arbiter. The skew is also read at the pins, where the drivers' own
* mismatch is left out.
alterparam search = 1
setplot const
foreach a 0p 90p 0n 90n
  let low_$a = -20
  let high_$a = 20
  let pin_$a = 0
end
repeat 10
  foreach a 0p 90p 0n 90n
    let trial = (const.low_$a + const.high_$a) / 2
    set trial = "$&trial"
    alterparam f$a = $trial
  end
  reset
  tran 1p 5.2n 0 5p
  foreach a 0p 90p 0n 90n
    meas tran edge when v(ck$a)=$half rise=2
    meas tran late when v(in$a)=$half rise=2
    let to = edge + 0.35e-9
    set from = "$&edge"
    set to = "$&to"
    meas tran setmin min v(xcmp.xa{$a}.set_n) from=$from to=$to
    let trial = (const.low_$a + const.high_$a) / 2
    let const.pin_$a = (late - edge) * 1e12
    if setmin lt $half
      let const.high_$a = trial
    else
      let const.low_$a = trial
    end
  end
end
foreach a 0p 90p 0n 90n
  let flip = (const.low_$a + const.high_$a) / 2
  let flip_pin = const.pin_$a
  echo "flip_{$a}_ps = $&flip"
  echo "flip_pin_{$a}_ps = $&flip_pin"
end

* Pattern at the shortest gap, then the clock stops with 0P and 90P high
alterparam search = 0
alterparam d = 0.4n
alterparam skp = 15
alterparam skm = -15
alterparam high = 1
reset
tran 1p 20n 0 5p
meas tran sw_set_0p    trig v(ck0p)  val=$half rise=2 targ v(sw)   val=$half rise=1
meas tran sw_clear_90p trig v(ck90p) val=$half rise=2 targ v(sw)   val=$half fall=1
meas tran sw_set_0n    trig v(ck0n)  val=$half rise=2 targ v(sw)   val=$half rise=2
meas tran sw_clear_90n trig v(ck90n) val=$half rise=2 targ v(sw)   val=$half fall=2
meas tran sw_set_90p   trig v(ck90p) val=$half rise=3 targ v(sw)   val=$half rise=3
meas tran sw_clear_0n  trig v(ck0n)  val=$half rise=3 targ v(sw)   val=$half fall=3
meas tran sw_set_90n   trig v(ck90n) val=$half rise=3 targ v(sw)   val=$half rise=4
meas tran sw_clear_0p  trig v(ck0p)  val=$half rise=4 targ v(sw)   val=$half fall=4
meas tran dp_set_0p    trig v(ck0p)  val=$half rise=2 targ v(dump) val=$half rise=1
meas tran dp_clear_90p trig v(ck90p) val=$half rise=2 targ v(dump) val=$half fall=1
meas tran dp_set_0n    trig v(ck0n)  val=$half rise=2 targ v(dump) val=$half rise=2
meas tran dp_clear_90n trig v(ck90n) val=$half rise=2 targ v(dump) val=$half fall=2
meas tran dp_set_90p   trig v(ck90p) val=$half rise=3 targ v(dump) val=$half rise=3
meas tran dp_clear_0n  trig v(ck0n)  val=$half rise=3 targ v(dump) val=$half fall=3
meas tran dp_set_90n   trig v(ck90n) val=$half rise=3 targ v(dump) val=$half rise=4
meas tran dp_clear_0p  trig v(ck0p)  val=$half rise=4 targ v(dump) val=$half fall=4
let set_max = 0
let clear_max = 0
let lead_min = 1e6
foreach a 0p 90p 0n 90n
  let set_ps = sw_set_$a * 1e12
  let clear_ps = sw_clear_$a * 1e12
  let lead_set_ps = (sw_set_$a - dp_set_$a) * 1e12
  let lead_clear_ps = (sw_clear_$a - dp_clear_$a) * 1e12
  echo "sw_set_{$a}_ps = $&set_ps"
  echo "sw_clear_{$a}_ps = $&clear_ps"
  echo "dump_lead_set_{$a}_ps = $&lead_set_ps"
  echo "dump_lead_clear_{$a}_ps = $&lead_clear_ps"
  if set_ps gt set_max
    let set_max = set_ps
  end
  if clear_ps gt clear_max
    let clear_max = clear_ps
  end
  if lead_set_ps lt lead_min
    let lead_min = lead_set_ps
  end
  if lead_clear_ps lt lead_min
    let lead_min = lead_clear_ps
  end
end
echo "sw_set_max_ps = $&set_max"
echo "sw_clear_max_ps = $&clear_max"
echo "dump_lead_min_ps = $&lead_min"

* Latch outputs on the same side, and write pulses. The writes are counted
* as overlapping while both latch inputs are low at once.
let lower = v(xcmp.state) * (v(xcmp.state) lt v(xcmp.state_n)) + v(xcmp.state_n) * (v(xcmp.state) ge v(xcmp.state_n))
let upper = v(xcmp.state) + v(xcmp.state_n) - lower
let both = (lower gt $half) + (upper lt $half)
meas tran both_max max lower from=1n to=9n
meas tran both_time integ both from=1n to=9n
let both_ps = both_time * 1e12
* Each write's overlap, read within 0.4 ns of its constant edge, with the
* outputs both high or both low
let overlap_ps = 0
meas tran write_edge when v(ck0p)=$half rise=2
let write_end = write_edge + 0.4e-9
set write_from = "$&write_edge"
set write_to = "$&write_end"
meas tran write_both integ both from=$write_from to=$write_to
if write_both * 1e12 gt overlap_ps
  let overlap_ps = write_both * 1e12
end
meas tran write_edge when v(ck90p)=$half rise=2
let write_end = write_edge + 0.4e-9
set write_from = "$&write_edge"
set write_to = "$&write_end"
meas tran write_both integ both from=$write_from to=$write_to
if write_both * 1e12 gt overlap_ps
  let overlap_ps = write_both * 1e12
end
meas tran write_edge when v(ck0n)=$half rise=2
let write_end = write_edge + 0.4e-9
set write_from = "$&write_edge"
set write_to = "$&write_end"
meas tran write_both integ both from=$write_from to=$write_to
if write_both * 1e12 gt overlap_ps
  let overlap_ps = write_both * 1e12
end
meas tran write_edge when v(ck90n)=$half rise=2
let write_end = write_edge + 0.4e-9
set write_from = "$&write_edge"
set write_to = "$&write_end"
meas tran write_both integ both from=$write_from to=$write_to
if write_both * 1e12 gt overlap_ps
  let overlap_ps = write_both * 1e12
end
meas tran write_edge when v(ck90p)=$half rise=3
let write_end = write_edge + 0.4e-9
set write_from = "$&write_edge"
set write_to = "$&write_end"
meas tran write_both integ both from=$write_from to=$write_to
if write_both * 1e12 gt overlap_ps
  let overlap_ps = write_both * 1e12
end
meas tran write_edge when v(ck0n)=$half rise=3
let write_end = write_edge + 0.4e-9
set write_from = "$&write_edge"
set write_to = "$&write_end"
meas tran write_both integ both from=$write_from to=$write_to
if write_both * 1e12 gt overlap_ps
  let overlap_ps = write_both * 1e12
end
meas tran write_edge when v(ck90n)=$half rise=3
let write_end = write_edge + 0.4e-9
set write_from = "$&write_edge"
set write_to = "$&write_end"
meas tran write_both integ both from=$write_from to=$write_to
if write_both * 1e12 gt overlap_ps
  let overlap_ps = write_both * 1e12
end
meas tran write_edge when v(ck0p)=$half rise=4
let write_end = write_edge + 0.4e-9
set write_from = "$&write_edge"
set write_to = "$&write_end"
meas tran write_both integ both from=$write_from to=$write_to
if write_both * 1e12 gt overlap_ps
  let overlap_ps = write_both * 1e12
end
echo "latch_both_max_v = $&both_max"
echo "latch_overlap_longest_ps = $&overlap_ps"
echo "latch_same_side_ps = $&both_ps"
let inputs_both = (v(xcmp.latch_set_n) lt $half) * (v(xcmp.latch_reset_n) lt $half)
meas tran inputs_time integ inputs_both from=1n to=9n
let inputs_ps = inputs_time * 1e12
echo "latch_writes_together_ps = $&inputs_ps"
let pulse_max = 0
foreach a 0p 90p 0n 90n
  meas tran pset trig v(xcmp.set_pulse_$a) val=$half rise=1 targ v(xcmp.set_pulse_$a) val=$half fall=1
  meas tran preset trig v(xcmp.reset_pulse_$a) val=$half rise=2 targ v(xcmp.reset_pulse_$a) val=$half fall=2
  let pset_ps = pset * 1e12
  let preset_ps = preset * 1e12
  echo "write_set_{$a}_ps = $&pset_ps"
  echo "write_reset_{$a}_ps = $&preset_ps"
  if pset_ps gt pulse_max
    let pulse_max = pset_ps
  end
  if preset_ps gt pulse_max
    let pulse_max = preset_ps
  end
end
echo "write_pulse_max_ps = $&pulse_max"

* Merged pulses at the latch inputs, the first set and the reset after it
meas tran lset trig v(xcmp.latch_set_n) val=$half fall=1 targ v(xcmp.latch_set_n) val=$half rise=1
meas tran lreset trig v(xcmp.latch_reset_n) val=$half fall=5 targ v(xcmp.latch_reset_n) val=$half rise=5
let lset_ps = lset * 1e12
let lreset_ps = lreset * 1e12
echo "latch_set_input_ps = $&lset_ps"
echo "latch_reset_input_ps = $&lreset_ps"

* Clear after the last constant edge, pins held high
meas tran loss_high trig v(ck90p) val=$half rise=6 targ v(sw) val=$half fall=5
let loss_high_ns = loss_high * 1e9
echo "loss_clear_high_ns = $&loss_high_ns"
let precharged = $vsupply
foreach a 0p 90p 0n 90n
  meas tran lowest_set min v(xcmp.xa{$a}.set_n) from=19n to=20n
  meas tran lowest_reset min v(xcmp.xa{$a}.reset_n) from=19n to=20n
  if lowest_set lt precharged
    let precharged = lowest_set
  end
  if lowest_reset lt precharged
    let precharged = lowest_reset
  end
end
echo "loss_precharge_min_v = $&precharged"

* The same, every pin low
alterparam high = 0
reset
tran 1p 20n 0 5p
meas tran loss_low trig v(ck90p) val=$half rise=6 targ v(sw) val=$half fall=5
let loss_low_ns = loss_low * 1e9
echo "loss_clear_low_ns = $&loss_low_ns"
.endc
.end
