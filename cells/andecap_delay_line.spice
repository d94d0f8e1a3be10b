* ----------------------------------------------------------------------------
* andecap_delay_line.spice  Current-starved delay line with supply select
* ----------------------------------------------------------------------------

.subckt andecap_delay_line IN OUTP OUTN VA VB SEL VBN VBP VDD VSS

* ----------------------------------------------------------------------------
* Supply select
* ----------------------------------------------------------------------------

XSELP SELB SEL VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XSELN SELB SEL VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Wide and short so that the 70 uA line current drops under 1 mV
XSWA  VL   SEL  VA  VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSWB  VL   SELB VB  VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Local decoupling after the switches, equal in both lines, so that FORCE
* through its tester source sags exactly as the rail does through the package
XCL   VL   VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* ----------------------------------------------------------------------------
* Starved stages
* ----------------------------------------------------------------------------

* Pull-up starved from VBP (replica on VFILT), so current follows VL - VFILT.
* Pull-down starved from VBN (IBIAS), wider, so that falling edges are short
* and the delay is carried by the supply-sensitive rising edges.
XPS1  P1   VBP  VL  VL  sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPI1  N1   IN   P1  VL  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNI1  N1   IN   Q1  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNS1  Q1   VBN  VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

XPS2  P2   VBP  VL  VL  sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPI2  N2   N1   P2  VL  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNI2  N2   N1   Q2  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNS2  Q2   VBN  VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

XPS3  P3   VBP  VL  VL  sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPI3  N3   N2   P3  VL  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNI3  N3   N2   Q3  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNS3  Q3   VBN  VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

XPS4  P4   VBP  VL  VL  sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPI4  N4   N3   P4  VL  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNI4  N4   N3   Q4  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNS4  Q4   VBN  VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ----------------------------------------------------------------------------
* Output buffers on VDD
* ----------------------------------------------------------------------------

* The sense inverter takes the slow starved edge, then OUTP is inverted once
* more while OUTN passes a transmission gate of equal delay. The weak
* cross-coupled pair pulls the two crossings together.
XPA   XB   N4   VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNA   XB   N4   VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

XPB   OUTP XB   VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNB   OUTP XB   VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

XPT   OUTN VSS  XB  VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNT   OUTN VDD  XB  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

XPK1  OUTN OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNK1  OUTN OUTP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPK2  OUTP OUTN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNK2  OUTP OUTN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

CW1   N1   VSS 1.5f
CW2   N2   VSS 1.5f
CW3   N3   VSS 1.5f
CW4   N4   VSS 1.5f
CWXB  XB   VSS 2f
CWVL  VL   VSS 10f

.ends andecap_delay_line
