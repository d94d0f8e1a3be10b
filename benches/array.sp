Andecap array block testbench
* ----------------------------------------------------------------------------
* array.sp  Array on the package network, dump, return and ringing
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Bench parts
* ----------------------------------------------------------------------------

* Package (10 nH, Q of 5 at 65 MHz) and the rest of the die's capacitance
.subckt supply_network VDD
VREG  REG 0   {vdd}
RPKG  REG PKG 0.82
LPKG  PKG VDD 10n
CDIE  VDD 0   400p
.ends supply_network

* SW edge shaped by two small logic inverters (2/1 um) on the rail
.subckt sw_driver IN OUT VDD
XP1   MID IN  VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN1   MID IN  0   0   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2   OUT MID VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2   OUT MID 0   0   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends sw_driver

* Passive reference, 8 x 25 pF
.subckt passive_pair VDD
XCA   VDD 0 sky130_fd_pr__cap_mim_m3_1 w=111.8 l=111.8
XCB   VDD 0 sky130_fd_pr__cap_mim_m3_1 w=111.8 l=111.8
XCC   VDD 0 sky130_fd_pr__cap_mim_m3_1 w=111.8 l=111.8
XCD   VDD 0 sky130_fd_pr__cap_mim_m3_1 w=111.8 l=111.8
XCE   VDD 0 sky130_fd_pr__cap_mim_m3_1 w=111.8 l=111.8
XCF   VDD 0 sky130_fd_pr__cap_mim_m3_1 w=111.8 l=111.8
XCG   VDD 0 sky130_fd_pr__cap_mim_m3_1 w=111.8 l=111.8
XCH   VDD 0 sky130_fd_pr__cap_mim_m3_1 w=111.8 l=111.8
.ends passive_pair

* ----------------------------------------------------------------------------
* One 2 ns decision on a quiet rail
* ----------------------------------------------------------------------------

XNETA VDDA supply_network
VSWA  SWA_IN 0 PWL(0 0 5n 0 5.1n {vdd} 7.1n {vdd} 7.2n 0)
XDRA  SWA_IN SWA VDDA sw_driver
VIDA  VDDA ARRAY_VDDA 0
VISA  ARRAY_VSSA 0 0
XA    SWA ARRAY_VDDA ARRAY_VSSA andecap_array

* ----------------------------------------------------------------------------
* One 1 ns decision on a quiet rail
* ----------------------------------------------------------------------------

XNETB VDDB supply_network
VSWB  SWB_IN 0 PWL(0 0 5n 0 5.1n {vdd} 6.1n {vdd} 6.2n 0)
XDRB  SWB_IN SWB VDDB sw_driver
VISB  ARRAY_VSSB 0 0
XB    SWB VDDB ARRAY_VSSB andecap_array

* ----------------------------------------------------------------------------
* Return from a full dump
* ----------------------------------------------------------------------------

* SW is high from the start and the halves begin in series at mid-rail
XNETR VDDR supply_network
VSWR  SWR_IN 0 PWL(0 {vdd} 3n {vdd} 3.1n 0)
XDRR  SWR_IN SWR VDDR sw_driver
VIDR  VDDR ARRAY_VDDR 0
XR    SWR ARRAY_VDDR 0 andecap_array
.ic v(xr.b1)={vdd/2} v(xr.t2)={vdd/2}

* ----------------------------------------------------------------------------
* 30 mA load step, one 3 ns decision at swept delays
* ----------------------------------------------------------------------------

XNET1 VDD1 supply_network
ILD1  VDD1 0 PWL(0 0 5n 0 6n 30m)
VSW1  SW1_IN 0 PWL(0 0 6.5n 0 6.6n {vdd} 9.6n {vdd} 9.7n 0)
XDR1  SW1_IN SW1 VDD1 sw_driver
X1    SW1 VDD1 0 andecap_array

XNET2 VDD2 supply_network
ILD2  VDD2 0 PWL(0 0 5n 0 6n 30m)
VSW2  SW2_IN 0 PWL(0 0 7.5n 0 7.6n {vdd} 10.6n {vdd} 10.7n 0)
XDR2  SW2_IN SW2 VDD2 sw_driver
X2    SW2 VDD2 0 andecap_array

XNET3 VDD3 supply_network
ILD3  VDD3 0 PWL(0 0 5n 0 6n 30m)
VSW3  SW3_IN 0 PWL(0 0 8.5n 0 8.6n {vdd} 11.6n {vdd} 11.7n 0)
XDR3  SW3_IN SW3 VDD3 sw_driver
X3    SW3 VDD3 0 andecap_array

* Array at rest
XNETI VDDI supply_network
ILDI  VDDI 0 PWL(0 0 5n 0 6n 30m)
VSWI  SWI 0 0
XI    SWI VDDI 0 andecap_array

* Passive reference
XNETP VDDP supply_network
ILDP  VDDP 0 PWL(0 0 5n 0 6n 30m)
XP    VDDP passive_pair

* ----------------------------------------------------------------------------
* Run and measures
* ----------------------------------------------------------------------------

.control
set num_threads=1
save VDDA VDDB VDDR VDD1 VDD2 VDD3 VDDI VDDP SWA SWR i(VIDA) i(VISA) i(VISB) i(VIDR)
save xa.g1 xa.g2 xa.g3n xa.g3p xa.gr1 xa.gr2 xr.g1 xr.g2 xr.b1 xr.t2
tran 10p 180n 0 50p

meas tran level find v(VDDI) at=4n
meas tran i_rest avg i(VIDA) from=1n to=4n
let rest_ua = i_rest*1e6
* A gate counts as on once it is 0.3 V past its off rail, which is below
* every threshold here, so a positive non-overlap leaves no conducting path.
let high_gate = level - 0.3
let low_gate  = 0.3
let full_top  = level - 0.1

* dump timing, SW rise
meas tran t_sw_rise when v(SWA)=$&level/2 rise=1
meas tran t_g1_off  when v(xa.g1)=$&low_gate fall=1
meas tran t_g2_off  when v(xa.g2)=$&high_gate rise=1
meas tran t_g3n_on  when v(xa.g3n)=$&low_gate rise=1
meas tran t_g3p_on  when v(xa.g3p)=$&high_gate fall=1
let t_s12_off = (t_g1_off + t_g2_off + abs(t_g1_off - t_g2_off))/2
let t_s3_on   = (t_g3n_on + t_g3p_on - abs(t_g3n_on - t_g3p_on))/2
let link_delay_ns      = (t_s3_on - t_sw_rise)*1e9
let nonoverlap_rise_ns = (t_s3_on - t_s12_off)*1e9

* dump timing, SW fall
meas tran t_sw_fall when v(SWA)=$&level/2 fall=1
meas tran t_g3n_off when v(xa.g3n)=$&low_gate fall=1
meas tran t_g3p_off when v(xa.g3p)=$&high_gate rise=1
meas tran t_gr1_on  when v(xa.gr1)=$&low_gate rise=1 from=$&t_sw_fall
meas tran t_gr2_on  when v(xa.gr2)=$&high_gate fall=1 from=$&t_sw_fall
meas tran t_g1_on   when v(xa.g1)=$&low_gate rise=1 from=$&t_sw_fall
meas tran t_g2_on   when v(xa.g2)=$&high_gate fall=1 from=$&t_sw_fall
let t_s3_off = (t_g3n_off + t_g3p_off + abs(t_g3n_off - t_g3p_off))/2
let t_r_on   = (t_gr1_on + t_gr2_on - abs(t_gr1_on - t_gr2_on))/2
let t_s_on   = (t_g1_on + t_g2_on - abs(t_g1_on - t_g2_on))/2
let t_par_on = (t_r_on + t_s_on - abs(t_r_on - t_s_on))/2
let unlink_delay_ns    = (t_s3_off - t_sw_fall)*1e9
let nonoverlap_fall_ns = (t_par_on - t_s3_off)*1e9

* link current and charge. While S1 is open the whole link current returns
* through the bottom plate of C2, so it is read at the VSS pin.
let t_from = t_s3_on - 0.1e-9
let t_to   = t_s3_off + 0.3e-9
meas tran i_link min i(VISA) from=$&t_from to=$&t_to
meas tran q_link integ i(VISA) from=$&t_from to=$&t_to
let s3_peak_ma = -i_link*1e3
let dump_pc    = -q_link*1e12
meas tran v_top max v(VDDA) from=5n to=20n
let step_mv = (v_top - level)*1e3

* one 1 ns decision
meas tran q_short integ i(VISB) from=5n to=8n
meas tran v_top_short max v(VDDB) from=5n to=20n
let dump_1ns_pc = -q_short*1e12
let step_1ns_mv = (v_top_short - level)*1e3

* return from a full dump
meas tran t_return when v(SWR)=$&level/2 fall=1
let t_refill = t_return + 0.2e-9
meas tran i_refill max i(VIDR) from=$&t_refill to=180n
meas tran v_low_refill min v(VDDR) from=$&t_return to=180n
meas tran t_b1_full when v(xr.b1)=0.1 fall=1
meas tran t_t2_full when v(xr.t2)=$&full_top rise=1
meas tran t_g1_full when v(xr.g1)=$&level/2 rise=1
meas tran t_g2_full when v(xr.g2)=$&level/2 fall=1
let recharge_ma       = i_refill*1e3
let recharge_droop_mv = (level - v_low_refill)*1e3
let refill_ns         = ((t_b1_full + t_t2_full + abs(t_b1_full - t_t2_full))/2 - t_return)*1e9
let parallel_ns       = ((t_g1_full + t_g2_full + abs(t_g1_full - t_g2_full))/2 - t_return)*1e9

* ringing against SW delay after the step
meas tran top1 max v(VDD1) from=5n to=180n
meas tran bot1 min v(VDD1) from=5n to=180n
meas tran top2 max v(VDD2) from=5n to=180n
meas tran bot2 min v(VDD2) from=5n to=180n
meas tran top3 max v(VDD3) from=5n to=180n
meas tran bot3 min v(VDD3) from=5n to=180n
meas tran topi max v(VDDI) from=5n to=180n
meas tran boti min v(VDDI) from=5n to=180n
meas tran topp max v(VDDP) from=5n to=180n
meas tran botp min v(VDDP) from=5n to=180n
let pp_mv_d1p5    = (top1 - bot1)*1e3
let pp_mv_d2p5    = (top2 - bot2)*1e3
let pp_mv_d3p5    = (top3 - bot3)*1e3
let pp_mv_rest    = (topi - boti)*1e3
let pp_mv_passive = (topp - botp)*1e3

print rest_ua
print s3_peak_ma
print dump_pc
print step_mv
print dump_1ns_pc
print step_1ns_mv
print link_delay_ns
print unlink_delay_ns
print nonoverlap_rise_ns
print nonoverlap_fall_ns
print recharge_ma
print recharge_droop_mv
print refill_ns
print parallel_ns
print pp_mv_d1p5
print pp_mv_d2p5
print pp_mv_d3p5
print pp_mv_rest
print pp_mv_passive
.endc

.end
