* ----------------------------------------------------------------------------
* array_parts.sp  Supply network, bias and decision drive for array runs
* ----------------------------------------------------------------------------

* Package (10 nH, Q of 5 at 65 MHz) and the rest of the die's capacitance
.subckt supply_network VDD
VREG  REG 0   {vdd}
RPKG  REG PKG 0.82
LPKG  PKG VDD 10n
CDIE  VDD 0   400p
.ends supply_network

* IBA sink as the filter makes it, 10 uA mirrored 2:1
.subckt bias_sink IBA
VBS   BS  0   {vdd}
IREF  BS  VBN 10u
XDIO  VBN VBN 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA   IBA VBN 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB   IBA VBN 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bias_sink

* DUMP and SW from one source through small logic inverters. The SW path
* starts weaker and carries the pin's 20 fF, so SW lags DUMP by about 50 ps.
.subckt decision IN DUMP SW VDD
XP1   M   IN  VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN1   M   IN  0   0   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2   DUMP M  VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN2   DUMP M  0   0   sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP3   S   IN  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN3   S   IN  0   0   sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP4   SW  S   VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN4   SW  S   0   0   sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
CPIN  SW  0   20f
.ends decision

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

