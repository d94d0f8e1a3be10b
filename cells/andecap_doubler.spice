* ----------------------------------------------------------------------------
* andecap_doubler.spice  Clock doubler for both delay lines
* ----------------------------------------------------------------------------

.subckt andecap_doubler CLK CLKD VDD VSS

* ----------------------------------------------------------------------------
* Input buffer
* ----------------------------------------------------------------------------

XPI   CKA   CLK   VDD   VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
XNI   CKA   CLK   VSS   VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

XPT   CKT   CKA   VDD   VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
XNT   CKT   CKA   VSS   VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

* CKB passes an idle transmission gate of about one inverter delay, so that
* the CLKD edges launched by the two CLK edges stay 1 ns apart.
XPG   CKB   VSS   CKA   VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XNG   CKB   VDD   CKA   VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1

* ----------------------------------------------------------------------------
* Quarter-period delay
* ----------------------------------------------------------------------------

* Two RC sections, each read by an inverter (the kit's 0.35 um poly
* resistor, the width its layout generator draws). Every CLK edge then passes one
* rising and one falling ramp, so the receivers' threshold error cancels.
XRD1  CKT   RD1   VSS sky130_fd_pr__res_high_po_0p35 l=8
XPD1  D1    RD1   VDD   VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XND1  D1    RD1   VSS   VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

XRD2  D1    RD2   VSS sky130_fd_pr__res_high_po_0p35 l=8
XPD2  DLT   RD2   VDD   VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XND2  DLT   RD2   VSS   VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

XPE   DLB   DLT   VDD   VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XNE   DLB   DLT   VSS   VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* ----------------------------------------------------------------------------
* Exclusive NOR and line driver
* ----------------------------------------------------------------------------

* A static complementary gate, X = XNOR(CKT, DLT), so that X swings from
* rail to rail through no more than two devices in series. The pass-gate
* XOR it replaces passed its high level through the idle transmission gate
* and a PMOS pass device: on the extraction at slow X rose in 250 ps, the
* short low phase of CLKD stopped at 0.44 V, and after an 80 mV droop of
* the rail CLKD stopped doubling (design notes, section 8). Stacked pairs
* at twice the inverters' widths.
XEN1  X     CKT   SA    VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XEN2  SA    DLB   VSS   VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XEN3  X     CKB   SB    VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XEN4  SB    DLT   VSS   VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XEP1  PX    CKT   VDD   VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
XEP2  PX    DLB   VDD   VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
XEP3  X     CKB   PX    VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
XEP4  X     DLT   PX    VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3

XPO   CLKD  X     VDD   VDD sky130_fd_pr__pfet_01v8 w=3.78 l=0.15 ad=1.1 as=1.1 pd=8.14 ps=8.14
XNO   CLKD  X     VSS   VSS sky130_fd_pr__nfet_01v8 w=1.89 l=0.15 ad=0.548 as=0.548 pd=4.36 ps=4.36

.ends andecap_doubler
