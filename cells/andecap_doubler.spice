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
* Exclusive OR and line driver
* ----------------------------------------------------------------------------

XNA   X     DLB   CKB   VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPA   X     DLT   CKB   VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XNB   X     DLT   CKT   VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPB   X     DLB   CKT   VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

XPO   CLKD  X     VDD   VDD sky130_fd_pr__pfet_01v8 w=3.78 l=0.15 ad=1.1 as=1.1 pd=8.14 ps=8.14
XNO   CLKD  X     VSS   VSS sky130_fd_pr__nfet_01v8 w=1.89 l=0.15 ad=0.548 as=0.548 pd=4.36 ps=4.36

.ends andecap_doubler
