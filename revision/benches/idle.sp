* Andecap two-pair detector quiescent current with the clock running

.include $ROOT/revision/cells/andecap_detector.spice
.include $ROOT/cells/andecap.spice

* ----------------------------------------------------------------------------
* Quiet rail through the package, mid code
* ----------------------------------------------------------------------------

VREG  REG   0 {vdd}
RPKG  REG   PK 0.82
LPKG  PK    VDD 10n
CSOC  VDD   0 400p
VCLK  CLKS  0 PULSE(0 {vdd} 0 100p 100p 0.9n 2n)
RCLK  CLKS  CLK 200
IBIAS REG   IBIAS 10u
CBIAS IBIAS 0 0.5p
VHIGH HIGH  0 {vdd}
VLOW  LOW   0 0
RC4   HIGH  CODE4 1k
RC3   LOW   CODE3 1k
RC2   LOW   CODE2 1k
RC1   LOW   CODE1 1k
RC0   LOW   CODE0 1k
RTEST LOW   TEST 1k
VFRC  FRCS  0 {vdd}
RFRC  FRCS  FORCE 10
CSW   SW    0 20f
XMAC  VDD 0 CLK IBIAS CODE4 CODE3 CODE2 CODE1 CODE0 TEST FORCE SW andecap

* ----------------------------------------------------------------------------
* Average over 100 clock periods after the filter has settled
* ----------------------------------------------------------------------------

.control
set num_threads=1
save v(sw) i(vreg) i(vfrc)
tran 2p 350n 0 50p
meas tran ireg avg i(vreg) from=150n to=350n
meas tran iforce avg i(vfrc) from=150n to=350n
meas tran swmax max v(sw) from=150n to=350n
let iq = -(ireg + iforce) * 1e6
echo "iq_ua = $&iq"
echo "sw_max_v = $&swmax"
.endc
.end
