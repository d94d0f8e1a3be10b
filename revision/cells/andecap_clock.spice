* ----------------------------------------------------------------------------
* andecap_clock.spice  Clock buffer and starved quarter delay
* ----------------------------------------------------------------------------

.subckt andecap_clock CLK C0 C90 VBN VDD VSS

* ----------------------------------------------------------------------------
* Input buffer
* ----------------------------------------------------------------------------

* CK carries the first stage of both paths, 4 um of gate
XIP   CK    CLK   VDD   VDD sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58
XIN   CK    CLK   VSS   VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.218 as=0.218 pd=2.08  ps=2.08

* ----------------------------------------------------------------------------
* Delayed path
* ----------------------------------------------------------------------------

* Each CLK edge passes one starved ramp. RA falls on the falling CLK edge
* and RB on the rising one, and each is reset at full strength on the other
* edge. Both ramps fall from VDD to the trip of a sense inverter on the
* same bias, so d is C*V/I for both edges.

* First ramp
* RA carries about 8 fF in all and is back at VDD well inside the
* half-period
XAP   RA    CK    VDD   VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
* Three times the filter's 1/1 um diode, 30 uA. The length is the diode's,
* so that the ratio holds over corners. At 40 uA with larger gates, d
* spread further over the corners (0.53 ns at tt, 0.59 ns at slow).
XAS   RA    VBN   MA    VSS sky130_fd_pr__nfet_01v8 w=3    l=1    ad=0.87  as=0.87  pd=6.58  ps=6.58
* The switch sits below the starver, so RA never shares charge with a
* precharged node when the ramp starts
XAN   MA    CK    VSS   VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
* Timing capacitance: an NMOS gate, inverted over the whole ramp, whose
* oxide moves by less than 4 % over the corners. It holds a third to a
* half of each ramp's capacitance, and the sense gate, the wire and the
* drain junctions the rest. XCA is shorter than XCB because VBN sits about
* 10 mV lower while RA ramps (the starvers' sources couple into it through
* their gates), so RA's ramp draws 27 uA against 29 uA for RB. Equal gates
* made d 70 ps longer on the falling CLK edge.
XCA   VSS   RA    VSS   VSS sky130_fd_pr__nfet_01v8 w=1    l=0.3  ad=0.29  as=0.29  pd=2.58  ps=2.58

* Near-minimum sense inverter, to keep gate load off the ramp node
XSAP  SA    RA    VDD   VDD sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.16  as=0.16  pd=1.68  ps=1.68
XSAN  SA    RA    VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
* Inverts SA so that RB ramps on the other CK edge
XXAP  XA    SA    VDD   VDD sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.16  as=0.16  pd=1.68  ps=1.68
XXAN  XA    SA    VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42

* Second ramp
XBP   RB    XA    VDD   VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XBS   RB    VBN   MB    VSS sky130_fd_pr__nfet_01v8 w=3    l=1    ad=0.87  as=0.87  pd=6.58  ps=6.58
XBN   MB    XA    VSS   VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XCB   VSS   RB    VSS   VSS sky130_fd_pr__nfet_01v8 w=1    l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58

* Wider pull-up than the first sense stage, for the heavier pre-driver load
XSBP  SB    RB    VDD   VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
XSBN  SB    RB    VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42

* Output
* Pre-driver for the 7 um output gate
XXBP  XB    SB    VDD   VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94  ps=3.94
XXBN  XB    SB    VSS   VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
* About 29 fF on the output, estimated (12 fF of wire, two line inputs and
* the own drains).
* The pull-up is 2.5 times the pull-down because at 4/2 um the rising edge
* took 113 ps at slow while the falling edge had margin.
XOP90 C90   XB    VDD   VDD sky130_fd_pr__pfet_01v8 w=5    l=0.15 ad=1.45  as=1.45  pd=10.58 ps=10.58
XON90 C90   XB    VSS   VSS sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58

* ----------------------------------------------------------------------------
* Direct path
* ----------------------------------------------------------------------------

* The delayed path's stages again, each starver replaced by a device with
* its gate on VDD and no timing capacitance, so that the gate delays of the
* delayed path appear in C0 as well and cancel in d. With plain buffers in
* their place d spread from 0.60 to 0.72 ns over the corners.

* The stand-in for the starver is 1 um wide, not 3 um, to keep drain
* capacitance and about 7 uA of switching current off ZA and ZB
XZAP  ZA    CK    VDD   VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XZAS  ZA    VDD   NA    VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XZAN  NA    CK    VSS   VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58

XTAP  TA    ZA    VDD   VDD sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.16  as=0.16  pd=1.68  ps=1.68
XTAN  TA    ZA    VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XYAP  YA    TA    VDD   VDD sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.16  as=0.16  pd=1.68  ps=1.68
XYAN  YA    TA    VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42

XZBP  ZB    YA    VDD   VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XZBS  ZB    VDD   NB    VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XZBN  NB    YA    VSS   VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58

XTBP  TB    ZB    VDD   VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
XTBN  TB    ZB    VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42

* Output, equal to the delayed path's
XYBP  YB    TB    VDD   VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94  ps=3.94
XYBN  YB    TB    VSS   VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
XOP0  C0    YB    VDD   VDD sky130_fd_pr__pfet_01v8 w=5    l=0.15 ad=1.45  as=1.45  pd=10.58 ps=10.58
XON0  C0    YB    VSS   VSS sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

* Estimates for the compact core, removed once it is extracted

CWC0   C0    VSS   12f
CWC90  C90   VSS   12f
CWCK   CK    VSS   2f
CWRA   RA    VSS   2f
CWMA   MA    VSS   2f
CWSA   SA    VSS   2f
CWXA   XA    VSS   2f
CWRB   RB    VSS   2f
CWMB   MB    VSS   2f
CWSB   SB    VSS   2f
CWXB   XB    VSS   2f
CWZA   ZA    VSS   2f
CWNA   NA    VSS   2f
CWTA   TA    VSS   2f
CWYA   YA    VSS   2f
CWZB   ZB    VSS   2f
CWNB   NB    VSS   2f
CWTB   TB    VSS   2f
CWYB   YB    VSS   2f

.ends andecap_clock
