* Andecap power-up and clock stop

.include $ROOT/cells/andecap_detector.spice
.include $ROOT/cells/andecap.spice

* ----------------------------------------------------------------------------
* Rail ramp in 20 ns, clock stopped from 170 ns to 370 ns
* ----------------------------------------------------------------------------

VREG  REG   0 PWL(0 0 20n {vdd})
RPKG  REG   PK 0.82
LPKG  PK    VDD 10n
CSOC  VDD   0 400p
VCLK  CLKR  0 PULSE(0 {vdd} 0 100p 100p 0.9n 2n)
VGATE GATE  0 PWL(0 1 170n 1 170.1n 0 370n 0 370.1n 1)
BCLK  CLKS  0 V = v(clkr) * v(gate)
RCLK  CLKS  CLK 200
IBIAS REG   IBIAS PWL(0 0 20n 10u)
CBIAS IBIAS 0 0.5p
RC4   REG   CODE4 1k
RC3   0     CODE3 1k
RC2   0     CODE2 1k
RC1   0     CODE1 1k
RC0   0     CODE0 1k
RTEST 0     TEST 1k
RFRC  REG   FORCE 10
CSW   SW    0 20f
XMAC  VDD 0 CLK IBIAS CODE4 CODE3 CODE2 CODE1 CODE0 TEST FORCE SW andecap

* ----------------------------------------------------------------------------
* Last time SW is high after the ramp and after the restart
* ----------------------------------------------------------------------------

* SW high at the end of a window counts as the whole window, and any SW
* high during the stop as the whole stop.
.control
set num_threads=1
save v(sw) v(vdd)
tran 2p 520n 0 50p
let high = v(sw) gt 0.5 * v(vdd)
let ramp = vecmax(high * time * (time gt 20n) * (time lt 170n)) - 20n
let stop = vecmax(high * (time gt 170n) * (time lt 370n)) * 200n
let restart = vecmax(high * time * (time gt 370n)) - 370n
let first = (ramp + stop + abs(ramp - stop)) / 2
let worst = (first + restart + abs(first - restart)) / 2
let settle = (worst + abs(worst)) / 2 * 1e9
echo "settle_ns = $&settle"
.endc
.end
