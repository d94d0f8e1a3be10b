* Andecap two-pair detector power-up, clock stop and clock loss

.include $ROOT/revision/cells/andecap_detector.spice
.include $ROOT/cells/andecap.spice

* ----------------------------------------------------------------------------
* Bench parts
* ----------------------------------------------------------------------------

* Rail through the package, ramped in 20 ns, code 16
.subckt rail REG VDD CODE4 CODE3 CODE2 CODE1 CODE0
VREG  REG   0 PWL(0 0 20n {vdd})
RPKG  REG   PK 0.82
LPKG  PK    VDD 10n
CSOC  VDD   0 400p
RC4   REG   CODE4 1k
RC3   0     CODE3 1k
RC2   0     CODE2 1k
RC1   0     CODE1 1k
RC0   0     CODE0 1k
.ends rail

VCLK  CLKR  0 PULSE(0 {vdd} 0 100p 100p 0.9n 2n)

* ----------------------------------------------------------------------------
* A: power-up, then a 200 ns clock stop from 170 ns and a restart
* ----------------------------------------------------------------------------

XRA   REGA  VDDA A4 A3 A2 A1 A0 rail
VGA   GATEA 0 PWL(0 1 170n 1 170.1n 0 370n 0 370.1n 1)
BCKA  CKSA  0 V = v(clkr) * v(gatea)
RCKA  CKSA  CLKA 200
IBA   REGA  IBIASA PWL(0 0 20n 10u)
CBA   IBIASA 0 0.5p
RTA   0     TESTA 1k
RFA   REGA  FORCEA 10
CSWA  SWA   0 20f
XMA   VDDA 0 CLKA IBIASA A4 A3 A2 A1 A0 TESTA FORCEA SWA andecap

* ----------------------------------------------------------------------------
* B: SW set in test mode, then the clock stopped while SW is high
* ----------------------------------------------------------------------------

XRB   REGB  VDDB B4 B3 B2 B1 B0 rail
VGB   GATEB 0 PWL(0 1 160n 1 160.1n 0)
BCKB  CKSB  0 V = v(clkr) * v(gateb)
RCKB  CKSB  CLKB 200
IBB   REGB  IBIASB PWL(0 0 20n 10u)
CBB   IBIASB 0 0.5p
RTB   REGB  TESTB 1k
VFB   FSB   0 PWL(0 0 20n {vdd} 150n {vdd} 150.5n {vdd - 0.1})
RFB   FSB   FORCEB 10
CSWB  SWB   0 20f
XMB   VDDB 0 CLKB IBIASB B4 B3 B2 B1 B0 TESTB FORCEB SWB andecap

* ----------------------------------------------------------------------------
* D: as B, with the clock stopped high
* ----------------------------------------------------------------------------

XRD   REGD  VDDD D4 D3 D2 D1 D0 rail
VGD   GATED 0 PWL(0 1 160n 1 160.1n 0)
BCKD  CKSD  0 V = v(clkr) * v(gated) + {vdd} * (1 - v(gated))
RCKD  CKSD  CLKD 200
IBD   REGD  IBIASD PWL(0 0 20n 10u)
CBD   IBIASD 0 0.5p
RTD   REGD  TESTD 1k
VFD   FSD   0 PWL(0 0 20n {vdd} 150n {vdd} 150.5n {vdd - 0.1})
RFD   FSD   FORCED 10
CSWD  SWD   0 20f
XMD   VDDD 0 CLKD IBIASD D4 D3 D2 D1 D0 TESTD FORCED SWD andecap

* ----------------------------------------------------------------------------
* C: power-up with CLK held low
* ----------------------------------------------------------------------------

XRC   REGC  VDDC C4 C3 C2 C1 C0 rail
RCKC  0     CLKC 200
IBC   REGC  IBIASC PWL(0 0 20n 10u)
CBC   IBIASC 0 0.5p
RTC   0     TESTC 1k
RFC   REGC  FORCEC 10
CSWC  SWC   0 20f
XMC   VDDC 0 CLKC IBIASC C4 C3 C2 C1 C0 TESTC FORCEC SWC andecap

* ----------------------------------------------------------------------------
* Settling times
* ----------------------------------------------------------------------------

* A counts the last time SW is high after the ramp, any SW high during the
* stop as the whole stop, and the last time VFILT, which sets the
* threshold, is more than 5 mV from its level at 165 ns. B counts the clock stop to SW low, or the whole
* run when SW never set before the stop, and C any SW high as the whole run. Times are from VDD reaching 1.62 V.
.control
set num_threads=1
save v(swa) v(vdda) v(xma.xdet.vfilt) v(swb) v(vddb) v(swc) v(vddc) v(swd) v(vddd)
tran 2p 520n 0 50p
meas tran t_ready when v(vdda)=1.62 rise=1
let drop_a = v(vdda) - v(xma.xdet.vfilt)
meas tran drop_final find drop_a at=165n
meas tran vfilt_final find v(xma.xdet.vfilt) at=165n
let high_a = v(swa) gt 0.5 * v(vdda)
let ramp = vecmax(high_a * time * (time lt 170n)) - t_ready
let stop = vecmax(high_a * (time gt 170n) * (time lt 370n)) * 200n
let restart = vecmax(high_a * time * (time gt 370n)) - 370n
let off = abs(v(xma.xdet.vfilt) - vfilt_final) gt 5m
let level = vecmax(off * time * (time gt t_ready) * (time lt 165n)) - t_ready
let high_b = v(swb) gt 0.5 * v(vddb)
let set_b = vecmax(high_b * (time gt 150n) * (time lt 160n))
let clear_b = vecmax(high_b * time * (time gt 160n)) - 160n
* A run in which SW never set before the stop has not tested the clear
let clear_b = set_b * clear_b + (1 - set_b) * 500n
let high_d = v(swd) gt 0.5 * v(vddd)
let set_d = vecmax(high_d * (time gt 150n) * (time lt 160n))
let clear_d = vecmax(high_d * time * (time gt 160n)) - 160n
let clear_d = set_d * clear_d + (1 - set_d) * 500n
let high_c = v(swc) gt 0.5 * v(vddc)
meas tran t_ready_c when v(vddc)=1.62 rise=1
let held_low = vecmax(high_c * (time gt t_ready_c)) * 500n
let settle = vecmax(ramp)
let settle = (settle + level + abs(settle - level)) / 2
let settle = (settle + stop + abs(settle - stop)) / 2
let settle = (settle + restart + abs(settle - restart)) / 2
let settle = (settle + clear_b + abs(settle - clear_b)) / 2
let settle = (settle + clear_d + abs(settle - clear_d)) / 2
let settle = (settle + held_low + abs(settle - held_low)) / 2
let settle = (settle + abs(settle)) / 2 * 1e9
let ramp_ns = (ramp + abs(ramp)) / 2 * 1e9
let level_ns = (level + abs(level)) / 2 * 1e9
let stop_ns = stop * 1e9
let restart_ns = (restart + abs(restart)) / 2 * 1e9
let clear_ns = (clear_b + abs(clear_b)) / 2 * 1e9
let clear_high_ns = (clear_d + abs(clear_d)) / 2 * 1e9
let held_low_ns = held_low * 1e9
let drop_mv = drop_final * 1e3
echo "sw_after_ramp_ns = $&ramp_ns"
echo "threshold_settle_ns = $&level_ns"
echo "filter_drop_mv = $&drop_mv"
echo "sw_during_stop_ns = $&stop_ns"
echo "sw_after_restart_ns = $&restart_ns"
echo "sw_set_before_stop = $&set_b"
echo "clock_loss_clear_ns = $&clear_ns"
echo "sw_set_before_stop_high = $&set_d"
echo "clock_loss_clear_high_ns = $&clear_high_ns"
echo "sw_clock_held_low_ns = $&held_low_ns"
echo "settle_ns = $&settle"
.endc
.end
