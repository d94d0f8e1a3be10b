* ----------------------------------------------------------------------------
* andecap_delay_line.spice  Current-starved delay line with supply select
* ----------------------------------------------------------------------------

.subckt andecap_delay_line IN OUTP OUTN VA VB SEL VBP VDD VSS

* ----------------------------------------------------------------------------
* Supply select
* ----------------------------------------------------------------------------

XSELP SELB  SEL   VDD   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42
XSELN SELB  SEL   VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42

* About 35 ohm each, so that each starved ramp drops VL by a few mV only
XSWA  VL    SEL   VA    VDD sky130_fd_pr__pfet_01v8 w=60   l=0.15 ad=17.4  as=17.4  pd=120.6 ps=120.6
XSWB  VL    SELB  VB    VDD sky130_fd_pr__pfet_01v8 w=60   l=0.15 ad=17.4  as=17.4  pd=120.6 ps=120.6

* Local decoupling after the switches, equal in both lines, so that FORCE
* through its tester source sags exactly as the rail does. 1.4 pF against
* 35 ohm gives about 50 ps.
XCL   VL    VSS   sky130_fd_pr__cap_mim_m3_1 w=26 l=26

* ----------------------------------------------------------------------------
* Starved stages
* ----------------------------------------------------------------------------

* Two independent half-lines, one for each CLKD edge. Each passes exactly
* one starved ramp, whose pull-up is starved from VBP (replica on VFILT) so
* its current follows VL - VFILT, and which a plain NMOS resets at once on
* the other edge. A ramp too slow to finish before that reset never reaches
* the output, which the comparator reads as the slower edge.
* INB carries 4 um of gates and about 15 fF of drawn wiring; at 1/0.5 um it
* fell in 90 ps at tt and started each rising ramp late in its window
XINP  INB   IN    VDD   VDD sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87 as=0.87 pd=6.58  ps=6.58
XINN  INB   IN    VSS   VSS sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* Rising IN edge
XPSR  PR    VBP   VL    VL  sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPIR  NR    INB   PR    VL  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58
XPCR  PR    IN    VL    VL  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
XNIR  NR    INB   VSS   VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58

* Falling IN edge
XPSF  PF    VBP   VL    VL  sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPIF  NF    IN    PF    VL  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58
XPCF  PF    INB   VL    VL  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
XNIF  NF    IN    VSS   VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58

* ----------------------------------------------------------------------------
* Sense and output buffers
* ----------------------------------------------------------------------------

* Everything after the switch runs on VL, so each line is timed by its own
* supply alone. An inverter on VDD fed from VFILT would take a head start
* of VDD - VFILT, which a droop takes away, and mask most of the droop. The
* sense inverters trip near VL/2, well above the NMOS threshold, so the
* starved ramp carries most of the delay.
* The sizes are for the drawn wiring: each sense output carries about 6 fF
* and each line output about 22 fF of wire to the comparator's two rows. At
* 0.84/0.42 and 1/0.5 um the sense and output stages took 300 ps at tt on
* the extraction, and the rising outputs did not finish inside their CLKD
* window.
XSPR  SR    NR    VL    VL  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XSNR  SR    NR    VSS   VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XOPR  OUTP  SR    VL    VL  sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58
XONR  OUTP  SR    VSS   VSS sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58

XSPF  SF    NF    VL    VL  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XSNF  SF    NF    VSS   VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XOPF  OUTN  SF    VL    VL  sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58
XONF  OUTN  SF    VSS   VSS sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58

.ends andecap_delay_line
