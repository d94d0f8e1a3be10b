* ----------------------------------------------------------------------------
* andecap_delay_line.spice  Clean-ramp starved lines for both clock pairs
* ----------------------------------------------------------------------------

.subckt andecap_delay_line C0 C90 O0P O0N O90P O90N VA VB SEL VBP VBN HYS VDD VSS

* ----------------------------------------------------------------------------
* Supply select
* ----------------------------------------------------------------------------

* Sized to swing the wide gate of XSWB within a nanosecond of TEST. At
* 0.42 um XSWB was still turning on 2 ns after TEST at slow.
XSELP  SELB  SEL   VDD   VDD  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
XSELN  SELB  SEL   VSS   VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58

* Wide enough that the supply time constant, with the tester's 10 ohm, stays
* below 50 ps although the starving gates add their capacitance to VL
XSWA   VL    SEL   VA    VDD  sky130_fd_pr__pfet_01v8     w=300  l=0.15 ad=87     as=87     pd=600.58 ps=600.58
XSWB   VL    SELB  VB    VDD  sky130_fd_pr__pfet_01v8     w=300  l=0.15 ad=87     as=87     pd=600.58 ps=600.58

* Local decoupling, equal in both lines, so that FORCE through its tester
* source sags as the rail does. Only 0.73 pF, because the channels of the
* two starving devices couple VL to VBP's decoupling as well.
XCL    VL    VSS   sky130_fd_pr__cap_mim_m3_1 w=19 l=19

* ----------------------------------------------------------------------------
* Local clock inverters
* ----------------------------------------------------------------------------

* On VDD, so that the launch delay is the same in both lines and drops out
* of their lag. On VL it would add supply sensitivity to the P halves only.
* With the N reset and one steering gate each clock sees 3.16 um of gate.
XCP0   C0B   C0    VDD   VDD  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XCN0   C0B   C0    VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XCP90  C90B  C90   VDD   VDD  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XCN90  C90B  C90   VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26

* ----------------------------------------------------------------------------
* Steering
* ----------------------------------------------------------------------------

* Each cascode is on while its half ramps and again from the other half's
* trip, while its own ramp is held in reset. It turns off once its own half
* has tripped and the other half's output has fallen. A half that has not
* tripped by the end of its window hands over at the clock edge instead, so
* the next ramp of its pair starts a few tens of ps late. The arbiter has
* already decided that window by then.

* G0P = NOT((C0 AND S0P) OR O0N)
XGA0P  GU0P  O0N   VDD   VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XGB0P  G0P   C0    GU0P  VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XGC0P  G0P   S0P   GU0P  VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XGD0P  G0P   C0    GD0P  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XGE0P  GD0P  S0P   VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XGF0P  G0P   O0N   VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* G0N = NOT((C0B AND S0N) OR O0P)
XGA0N  GU0N  O0P   VDD   VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XGB0N  G0N   C0B   GU0N  VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XGC0N  G0N   S0N   GU0N  VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XGD0N  G0N   C0B   GD0N  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XGE0N  GD0N  S0N   VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XGF0N  G0N   O0P   VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* G90P = NOT((C90 AND S90P) OR O90N)
XGA90P GU90P O90N  VDD   VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XGB90P G90P  C90   GU90P VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XGC90P G90P  S90P  GU90P VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XGD90P G90P  C90   GD90P VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XGE90P GD90P S90P  VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XGF90P G90P  O90N  VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* G90N = NOT((C90B AND S90N) OR O90P)
XGA90N GU90N O90P  VDD   VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XGB90N G90N  C90B  GU90N VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XGC90N G90N  S90N  GU90N VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XGD90N G90N  C90B  GD90N VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XGE90N GD90N S90N  VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XGF90N G90N  O90P  VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* ----------------------------------------------------------------------------
* Pair 0
* ----------------------------------------------------------------------------

* Starving device, 48 by 1 um for a sigma Vt of 0.85 mV (1.2 mV for the
* pair of lines), drawn as twelve 4 um fingers on shared drains. One device
* feeds both halves of its pair.
XS0    D0    VBP   VL    VL   sky130_fd_pr__pfet_01v8     w=48   l=1    ad=6.96   as=8.12   pd=51.48  ps=60.06

* Steering cascodes. The one that feeds a ramp already carries the pair's
* current into that ramp's reset before the launch, so the ramp starts clean
* and D0 already sits at that cascode's level. At 0.25 um D0 moves by 25 to
* 45 mV over a ramp and the starving device keeps about 0.2 V of drain
* headroom at slow.
XK0P   R0P   G0P   D0    VL   sky130_fd_pr__pfet_01v8     w=2    l=0.25 ad=0.58   as=0.58   pd=4.58   ps=4.58
XK0N   R0N   G0N   D0    VL   sky130_fd_pr__pfet_01v8     w=2    l=0.25 ad=0.58   as=0.58   pd=4.58   ps=4.58

* Resets. Each also sinks the pair's current once the other half has
* tripped, and holds its ramp within about 45 mV of VSS while it does.
XR0P   R0P   C0B   VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86   ps=1.86
XR0N   R0N   C0    VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86   ps=1.86

* Hysteresis current from VBN, taken from D0 so that it comes off whichever
* half is ramping and never discharges a ramp that has tripped. The long
* switch degenerates the mirror, and more so when hot, which keeps h within
* 8 to 12 mV from slow to fast.
XM0    D0    VBN   H0    VSS  sky130_fd_pr__nfet_01v8     w=0.44 l=0.7  ad=0.1276 as=0.1276 pd=1.46   ps=1.46
XH0    H0    HYS   VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* Sense stages. The lvt nfet and the long pfet set a trip near 0.62 V at tt,
* well below D0, so the cascode stays saturated up to the trip.
XSP0P  S0P   R0P   VL    VL   sky130_fd_pr__pfet_01v8     w=0.6  l=0.3  ad=0.174  as=0.174  pd=1.78   ps=1.78
XSN0P  S0P   R0P   VSS   VSS  sky130_fd_pr__nfet_01v8_lvt w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58   ps=3.58
XSP0N  S0N   R0N   VL    VL   sky130_fd_pr__pfet_01v8     w=0.6  l=0.3  ad=0.174  as=0.174  pd=1.78   ps=1.78
XSN0N  S0N   R0N   VSS   VSS  sky130_fd_pr__nfet_01v8_lvt w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58   ps=3.58

* Output stages. The pfet is sized for the arbiter input, 6 fF of wire and
* one steering gate. The nfet is sized to finish the reset within the
* reset half at slow.
XOP0P  O0P   S0P   VL    VL   sky130_fd_pr__pfet_01v8     w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58   ps=3.58
XON0P  O0P   S0P   VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XOP0N  O0N   S0N   VL    VL   sky130_fd_pr__pfet_01v8     w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58   ps=3.58
XON0N  O0N   S0N   VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26

* ----------------------------------------------------------------------------
* Pair 90, sized as pair 0
* ----------------------------------------------------------------------------

XS90   D90   VBP   VL    VL   sky130_fd_pr__pfet_01v8     w=48   l=1    ad=6.96   as=8.12   pd=51.48  ps=60.06

XK90P  R90P  G90P  D90   VL   sky130_fd_pr__pfet_01v8     w=2    l=0.25 ad=0.58   as=0.58   pd=4.58   ps=4.58
XK90N  R90N  G90N  D90   VL   sky130_fd_pr__pfet_01v8     w=2    l=0.25 ad=0.58   as=0.58   pd=4.58   ps=4.58

XR90P  R90P  C90B  VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86   ps=1.86
XR90N  R90N  C90   VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86   ps=1.86

XM90   D90   VBN   H90   VSS  sky130_fd_pr__nfet_01v8     w=0.44 l=0.7  ad=0.1276 as=0.1276 pd=1.46   ps=1.46
XH90   H90   HYS   VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42   ps=1.42

XSP90P S90P  R90P  VL    VL   sky130_fd_pr__pfet_01v8     w=0.6  l=0.3  ad=0.174  as=0.174  pd=1.78   ps=1.78
XSN90P S90P  R90P  VSS   VSS  sky130_fd_pr__nfet_01v8_lvt w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58   ps=3.58
XSP90N S90N  R90N  VL    VL   sky130_fd_pr__pfet_01v8     w=0.6  l=0.3  ad=0.174  as=0.174  pd=1.78   ps=1.78
XSN90N S90N  R90N  VSS   VSS  sky130_fd_pr__nfet_01v8_lvt w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58   ps=3.58

XOP90P O90P  S90P  VL    VL   sky130_fd_pr__pfet_01v8     w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58   ps=3.58
XON90P O90P  S90P  VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XOP90N O90N  S90N  VL    VL   sky130_fd_pr__pfet_01v8     w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58   ps=3.58
XON90N O90N  S90N  VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

* Ramp nodes
CWR0P  R0P   VSS  2.5f
CWR0N  R0N   VSS  2.5f
CWR90P R90P  VSS  2.5f
CWR90N R90N  VSS  2.5f

* Line outputs
CWO0P  O0P   VSS  6f
CWO0N  O0N   VSS  6f
CWO90P O90P  VSS  6f
CWO90N O90N  VSS  6f

* Sense nodes
CWS0P  S0P   VSS  2f
CWS0N  S0N   VSS  2f
CWS90P S90P  VSS  2f
CWS90N S90N  VSS  2f

* Starving drains, steering gates and local clocks
CWD0   D0    VSS  2f
CWD90  D90   VSS  2f
CWG0P  G0P   VSS  2f
CWG0N  G0N   VSS  2f
CWG90P G90P  VSS  2f
CWG90N G90N  VSS  2f
CWC0B  C0B   VSS  2f
CWC90B C90B  VSS  2f

.ends andecap_delay_line
