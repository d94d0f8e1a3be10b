* ----------------------------------------------------------------------------
* andecap_filter.spice  Trimmed RC low-pass and line bias
* ----------------------------------------------------------------------------

.subckt andecap_filter VDD VFILT CODE4 CODE3 CODE2 CODE1 CODE0 SWB IBIAS VBN VBP VSS

* ----------------------------------------------------------------------------
* Resistor bank
* ----------------------------------------------------------------------------

* Triode PMOS segments, all at one length so that conductance scales with
* width. A 1 on a code bit turns its segment off.
XRB   VFILT VSS   VDD VDD sky130_fd_pr__pfet_01v8 w=16.4  l=1 ad=4.76 as=4.76 pd=33.38 ps=33.38
XR0   VFILT CODE0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.74  l=1 ad=0.50 as=0.50 pd=4.06  ps=4.06
XR1   VFILT CODE1 VDD VDD sky130_fd_pr__pfet_01v8 w=3.48  l=1 ad=1.01 as=1.01 pd=7.54  ps=7.54
XR2   VFILT CODE2 VDD VDD sky130_fd_pr__pfet_01v8 w=6.96  l=1 ad=2.02 as=2.02 pd=14.50 ps=14.50
XR3   VFILT CODE3 VDD VDD sky130_fd_pr__pfet_01v8 w=13.92 l=1 ad=4.04 as=4.04 pd=28.42 ps=28.42
XR4   VFILT CODE4 VDD VDD sky130_fd_pr__pfet_01v8 w=27.84 l=1 ad=8.07 as=8.07 pd=56.26 ps=56.26

* Hysteresis segment, on while SW is asserted
XRH   VFILT SWB   VDD VDD sky130_fd_pr__pfet_01v8 w=1.74  l=1 ad=0.50 as=0.50 pd=4.06  ps=4.06

* ----------------------------------------------------------------------------
* Filter capacitor
* ----------------------------------------------------------------------------

XCF1  VFILT VSS sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6
XCF2  VFILT VSS sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6
XCF3  VFILT VSS sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6
XCF4  VFILT VSS sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6

* ----------------------------------------------------------------------------
* Bias mirror
* ----------------------------------------------------------------------------

* NMOS diode and a 4x sink (40 uA), the static part of the filter current
* that keeps V_SW up when the clock stops
XND   IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNS1  VBP   VBN   VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNS2  VBP   VBN   VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNS3  VBP   VBN   VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNS4  VBP   VBN   VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Bias line low-pass, about 9 ns with its decoupling
XRBN  IBIAS VBN   VSS sky130_fd_pr__res_high_po w=0.35 l=21

* Replica diode hung from VFILT, twice a starving device at twice its
* current, so VBP sits about 0.3 V of overdrive below VFILT
XPR   VBP   VBP   VFILT VFILT sky130_fd_pr__pfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58

* Bias decoupling
XCBP  VBP   VFILT sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XCBN  VBN   VSS   sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

CWF   VFILT VSS 20f
CWBP  VBP   VSS 10f
CWBN  VBN   VSS 10f

.ends andecap_filter
