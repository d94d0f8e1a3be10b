Andecap array block testbench
* ----------------------------------------------------------------------------
* array.sp  Array on the package network, dump, return and ringing
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Bench parts
* ----------------------------------------------------------------------------

.include $ROOT/benches/array_parts.sp

* ----------------------------------------------------------------------------
* One 2 ns decision on a quiet rail
* ----------------------------------------------------------------------------

XNETA VDDA supply_network
VINA  INA 0 PWL(0 0 5n 0 5.1n {vdd} 7.1n {vdd} 7.2n 0)
XDRA  INA DUMPA SWA VDDA decision
XBSA  IBAA bias_sink
VIDA  VDDA AVDDA 0
VIBA  AIBAA IBAA 0
XA    SWA DUMPA AIBAA AVDDA 0 andecap_array

* ----------------------------------------------------------------------------
* One 0.5 ns decision on a quiet rail
* ----------------------------------------------------------------------------

XNETB VDDB supply_network
VINB  INB 0 PWL(0 0 5n 0 5.1n {vdd} 5.6n {vdd} 5.7n 0)
XDRB  INB DUMPB SWB VDDB decision
XBSB  IBAB bias_sink
XB    SWB DUMPB IBAB VDDB 0 andecap_array

* ----------------------------------------------------------------------------
* One 5 ns decision
* ----------------------------------------------------------------------------

XNETE VDDE supply_network
VINE  INE 0 PWL(0 0 5n 0 5.1n {vdd} 10.1n {vdd} 10.2n 0)
XDRE  INE DUMPE SWE VDDE decision
XBSE  IBAE bias_sink
XE    SWE DUMPE IBAE VDDE 0 andecap_array

* ----------------------------------------------------------------------------
* Return from a full flip
* ----------------------------------------------------------------------------

* The decision is high from the start with the halves in series at
* mid-rail, so the droop is the refill's alone and not the dump's ring
XNETC VDDC supply_network
VINC  INC 0 PWL(0 {vdd} 3n {vdd} 3.1n 0)
XDRC  INC DUMPC SWC VDDC decision
XBSC  IBAC bias_sink
VIDC  VDDC AVDDC 0
XC    SWC DUMPC IBAC AVDDC 0 andecap_array
.ic v(xc.b1)={vdd/2} v(xc.t2)={vdd/2}

* The same with a second 2 ns decision 5 ns into the return
XNETD VDDD supply_network
VIND  IND 0 PWL(0 {vdd} 3n {vdd} 3.1n 0 8n 0 8.1n {vdd} 10.1n {vdd} 10.2n 0)
XDRD  IND DUMPD SWD VDDD decision
XBSD  IBAD bias_sink
VIDD  VDDD AVDDD 0
XD    SWD DUMPD IBAD AVDDD 0 andecap_array
.ic v(xd.b1)={vdd/2} v(xd.t2)={vdd/2}

* ----------------------------------------------------------------------------
* 30 mA load step, one 3 ns decision at swept delays
* ----------------------------------------------------------------------------

XNET1 VDD1 supply_network
ILD1  VDD1 0 PWL(0 0 5n 0 6n 30m)
VIN1  IN1 0 PWL(0 0 6.5n 0 6.6n {vdd} 9.6n {vdd} 9.7n 0)
XDR1  IN1 DUMP1 SW1 VDD1 decision
XBS1  IBA1 bias_sink
X1    SW1 DUMP1 IBA1 VDD1 0 andecap_array

XNET2 VDD2 supply_network
ILD2  VDD2 0 PWL(0 0 5n 0 6n 30m)
VIN2  IN2 0 PWL(0 0 7.5n 0 7.6n {vdd} 10.6n {vdd} 10.7n 0)
XDR2  IN2 DUMP2 SW2 VDD2 decision
XBS2  IBA2 bias_sink
X2    SW2 DUMP2 IBA2 VDD2 0 andecap_array

XNET3 VDD3 supply_network
ILD3  VDD3 0 PWL(0 0 5n 0 6n 30m)
VIN3  IN3 0 PWL(0 0 8.5n 0 8.6n {vdd} 11.6n {vdd} 11.7n 0)
XDR3  IN3 DUMP3 SW3 VDD3 decision
XBS3  IBA3 bias_sink
X3    SW3 DUMP3 IBA3 VDD3 0 andecap_array

* Array at rest
XNETI VDDI supply_network
ILDI  VDDI 0 PWL(0 0 5n 0 6n 30m)
XDRI  0 DUMPI SWI VDDI decision
XBSI  IBAI bias_sink
XI    SWI DUMPI IBAI VDDI 0 andecap_array

* Passive reference
XNETP VDDP supply_network
ILDP  VDDP 0 PWL(0 0 5n 0 6n 30m)
XP    VDDP passive_pair

* ----------------------------------------------------------------------------
* Run and measures
* ----------------------------------------------------------------------------

.control
set num_threads=1
save VDDA VDDB VDDC VDDD VDDE VDD1 VDD2 VDD3 VDDI VDDP DUMPA SWA DUMPB DUMPC DUMPD DUMPE
save i(VIDA) i(VIDC) i(VIDD) i(VIBA)
save xa.g1 xa.g2 xc.b1 xc.t2 xc.g1 xc.g2 xd.b1 xd.t2 xd.g1 xd.g2
save @m.xa.xla.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xa.xlb.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xa.xlc.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xa.xld.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xa.xle.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xa.xlf.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xa.xlg.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xb.xla.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xb.xlb.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xb.xlc.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xb.xld.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xb.xle.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xb.xlf.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xb.xlg.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xe.xla.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xe.xlb.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xe.xlc.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xe.xld.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xe.xle.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xe.xlf.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xe.xlg.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xd.xla.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xd.xlb.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xd.xlc.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xd.xld.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xd.xle.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xd.xlf.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xd.xlg.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xa.xs1a.msky130_fd_pr__nfet_01v8[id]
save @m.xa.xs1b.msky130_fd_pr__nfet_01v8[id]
save @m.xa.xs2a.msky130_fd_pr__pfet_01v8[id]
save @m.xa.xs2b.msky130_fd_pr__pfet_01v8[id]
save @m.xa.xs2c.msky130_fd_pr__pfet_01v8[id]
save @m.xa.xlh.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xa.xli.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xa.xlj.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xa.xlk.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xa.xll.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xb.xlh.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xb.xli.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xb.xlj.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xb.xlk.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xb.xll.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xd.xlh.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xd.xli.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xd.xlj.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xd.xlk.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xd.xll.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xe.xlh.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xe.xli.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xe.xlj.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xe.xlk.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xe.xll.msky130_fd_pr__nfet_01v8_lvt[id]
tran 10p 200n 0 50p

* Link current is the limiter's, which is what reaches B1
let i3a = @m.xa.xla.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xa.xlb.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xa.xlc.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xa.xld.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xa.xle.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xa.xlf.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xa.xlg.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xa.xlh.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xa.xli.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xa.xlj.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xa.xlk.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xa.xll.msky130_fd_pr__nfet_01v8_lvt[id]
let i3b = @m.xb.xla.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xb.xlb.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xb.xlc.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xb.xld.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xb.xle.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xb.xlf.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xb.xlg.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xb.xlh.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xb.xli.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xb.xlj.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xb.xlk.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xb.xll.msky130_fd_pr__nfet_01v8_lvt[id]
let i3e = @m.xe.xla.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xe.xlb.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xe.xlc.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xe.xld.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xe.xle.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xe.xlf.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xe.xlg.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xe.xlh.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xe.xli.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xe.xlj.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xe.xlk.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xe.xll.msky130_fd_pr__nfet_01v8_lvt[id]
let i3d = @m.xd.xla.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xd.xlb.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xd.xlc.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xd.xld.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xd.xle.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xd.xlf.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xd.xlg.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xd.xlh.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xd.xli.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xd.xlj.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xd.xlk.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xd.xll.msky130_fd_pr__nfet_01v8_lvt[id]
let i1 = @m.xa.xs1a.msky130_fd_pr__nfet_01v8[id] + @m.xa.xs1b.msky130_fd_pr__nfet_01v8[id]
let i2 = (@m.xa.xs2a.msky130_fd_pr__pfet_01v8[id] + @m.xa.xs2b.msky130_fd_pr__pfet_01v8[id] + @m.xa.xs2c.msky130_fd_pr__pfet_01v8[id])

* Current through all three switches in series, VDD to VSS
let m12   = (i1 + i2 - abs(i1 - i2))/2
let m123  = (m12 + i3a - abs(m12 - i3a))/2
let shoot = (m123 + abs(m123))/2

* Rest
meas tran level find v(VDDA) at=4n
meas tran i_rest avg i(VIDA) from=1n to=4n
let rest_ua = i_rest*1e6
meas tran i_bias avg i(VIBA) from=1n to=4n
let iba_ua = i_bias*1e6

* Actuation and link current, 2 ns decision
meas tran t_set when v(DUMPA)=$&level/2 rise=1
meas tran t_clear when v(DUMPA)=$&level/2 fall=1
meas tran t_sw_set when v(SWA)=$&level/2 rise=1
let t_start = t_set + 1n
meas tran i3_start max i3a from=$&t_set to=$&t_start
let i3_half = i3_start/2
meas tran t_s3_on when i3a=$&i3_half rise=1 from=$&t_set
meas tran i3_release find i3a at=$&t_clear
let i3_release_half = i3_release/2
meas tran t_s3_off when i3a=$&i3_release_half fall=1 from=$&t_clear
let actuation_set_ns   = (t_s3_on - t_set)*1e9
let actuation_clear_ns = (t_s3_off - t_clear)*1e9
let sw_lag_ps          = (t_sw_set - t_set)*1e12

* Gap from S1 and S2 both open (gates 0.3 V past their off rail) to S3 at
* a tenth of its peak
let s2_off = level - 0.3
meas tran t_s1_off when v(xa.g1)=0.3 fall=1 from=$&t_set
meas tran t_s2_off when v(xa.g2)=$&s2_off rise=1 from=$&t_set
let i3_tenth = i3_start/10
meas tran t_s3_start when i3a=$&i3_tenth rise=1 from=$&t_set
let nonoverlap_ps = (t_s3_start - (t_s1_off + t_s2_off + abs(t_s1_off - t_s2_off))/2)*1e12
let s3_start_ma        = i3_start*1e3

* Charge through S2, S3 and S1 together at each edge
let t_set_end   = t_set + 1.5n
let t_clear_end = t_clear + 1.5n
meas tran q_shoot_set integ shoot from=$&t_set to=$&t_set_end
meas tran q_shoot_clear integ shoot from=$&t_clear to=$&t_clear_end
let shoot_set_pc   = q_shoot_set*1e12
let shoot_clear_pc = q_shoot_clear*1e12

* Charge moved and rail step for 0.5, 2 and 5 ns decisions
meas tran q_dump_0p5 integ i3b from=5n to=8n
meas tran q_dump_2 integ i3a from=5n to=10n
meas tran q_dump_5 integ i3e from=5n to=13n
meas tran top_0p5 max v(VDDB) from=5n to=20n
meas tran top_2 max v(VDDA) from=5n to=20n
meas tran top_5 max v(VDDE) from=5n to=20n
let dump_0p5_pc = q_dump_0p5*1e12
let dump_2_pc   = q_dump_2*1e12
let dump_5_pc   = q_dump_5*1e12
let step_0p5_mv = (top_0p5 - level)*1e3
let step_2_mv   = (top_2 - level)*1e3
let step_5_mv   = (top_5 - level)*1e3

* Return from a full flip
meas tran t_return when v(DUMPC)=$&level/2 fall=1
let t_refill = t_return + 1n
meas tran i_refill max i(VIDC) from=$&t_refill to=200n
meas tran v_low_refill min v(VDDC) from=$&t_return to=200n
let full_top = level - 0.05
let s1_on    = level - 0.2
meas tran t_b1_full when v(xc.b1)=0.05 fall=1 from=$&t_return
meas tran t_t2_full when v(xc.t2)=$&full_top rise=1 from=$&t_return
meas tran t_s1_on when v(xc.g1)=$&s1_on rise=1 from=$&t_return
meas tran t_s2_on when v(xc.g2)=0.2 fall=1 from=$&t_return
let refill_ma       = i_refill*1e3
let refill_droop_mv = (level - v_low_refill)*1e3
let b1_full_ns   = (t_b1_full - t_return)*1e9
let t2_full_ns   = (t_t2_full - t_return)*1e9
let s1_closed_ns = (t_s1_on - t_return)*1e9
let s2_closed_ns = (t_s2_on - t_return)*1e9

* Second decision 5 ns into the return
meas tran t_again when v(DUMPD)=$&level/2 rise=1
meas tran t_return2 when v(DUMPD)=$&level/2 fall=2
let t_again_end = t_again + 2n
let t_refill2 = t_return2 + 1n
meas tran i3_again max i3d from=$&t_again to=$&t_again_end
meas tran q_again integ i3d from=$&t_again to=$&t_refill2
meas tran i_refill2 max i(VIDD) from=$&t_refill2 to=200n
meas tran t_return1 when v(DUMPD)=$&level/2 fall=1
meas tran v_low2 min v(VDDD) from=$&t_return1 to=200n
meas tran t_b1_full2 when v(xd.b1)=0.05 fall=1 from=$&t_return2
meas tran t_t2_full2 when v(xd.t2)=$&full_top rise=1 from=$&t_return2
meas tran t_s1_on2 when v(xd.g1)=$&s1_on rise=1 from=$&t_return2
meas tran t_s2_on2 when v(xd.g2)=0.2 fall=1 from=$&t_return2
let again_s3_ma        = i3_again*1e3
let again_dump_pc      = q_again*1e12
let again_refill_ma    = i_refill2*1e3
let again_droop_mv     = (level - v_low2)*1e3
let again_b1_full_ns   = (t_b1_full2 - t_return2)*1e9
let again_t2_full_ns   = (t_t2_full2 - t_return2)*1e9
let again_s1_closed_ns = (t_s1_on2 - t_return2)*1e9
let again_s2_closed_ns = (t_s2_on2 - t_return2)*1e9

* Ringing against decision delay after the step
meas tran top1 max v(VDD1) from=5n to=200n
meas tran bot1 min v(VDD1) from=5n to=200n
meas tran top2 max v(VDD2) from=5n to=200n
meas tran bot2 min v(VDD2) from=5n to=200n
meas tran top3 max v(VDD3) from=5n to=200n
meas tran bot3 min v(VDD3) from=5n to=200n
meas tran topi max v(VDDI) from=5n to=200n
meas tran boti min v(VDDI) from=5n to=200n
meas tran topp max v(VDDP) from=5n to=200n
meas tran botp min v(VDDP) from=5n to=200n
let pp_mv_d1p5    = (top1 - bot1)*1e3
let pp_mv_d2p5    = (top2 - bot2)*1e3
let pp_mv_d3p5    = (top3 - bot3)*1e3
let pp_mv_rest    = (topi - boti)*1e3
let pp_mv_passive = (topp - botp)*1e3

print rest_ua
print iba_ua
print s3_start_ma
print actuation_set_ns
print actuation_clear_ns
print sw_lag_ps
print nonoverlap_ps
print shoot_set_pc
print shoot_clear_pc
print dump_0p5_pc
print step_0p5_mv
print dump_2_pc
print step_2_mv
print dump_5_pc
print step_5_mv
print refill_ma
print refill_droop_mv
print b1_full_ns
print t2_full_ns
print s1_closed_ns
print s2_closed_ns
print again_s3_ma
print again_dump_pc
print again_refill_ma
print again_droop_mv
print again_b1_full_ns
print again_t2_full_ns
print again_s1_closed_ns
print again_s2_closed_ns
print pp_mv_d1p5
print pp_mv_d2p5
print pp_mv_d3p5
print pp_mv_rest
print pp_mv_passive
.endc

.end
