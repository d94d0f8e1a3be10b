* ----------------------------------------------------------------------------
* andecap_doubler.spice  Clock doubler for both delay lines
* ----------------------------------------------------------------------------

.subckt andecap_doubler CLK CLKD VDD VSS

* ----------------------------------------------------------------------------
* Input buffer
* ----------------------------------------------------------------------------

XPI   CKA   CLK   VDD   VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XNI   CKA   CLK   VSS   VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

XPT   CKT   CKA   VDD   VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10
XNT   CKT   CKA   VSS   VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* CKB passes an idle transmission gate of about one inverter delay, so that
* the CLKD edges launched by the two CLK edges stay 1 ns apart.
XPG   CKB   VSS   CKA   VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNG   CKB   VDD   CKA   VSS sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.18 as=0.18 pd=1.84 ps=1.84

* ----------------------------------------------------------------------------
* Quarter-period delay
* ----------------------------------------------------------------------------

* Two RC sections, each read by an inverter (the kit's 0.35 um poly
* resistor, the width its layout generator draws). Every CLK edge then passes one
* rising and one falling ramp, so the receivers' threshold error cancels.
XRD1  CKT   RD1   VSS sky130_fd_pr__res_high_po_0p35 l=40
XPD1  D1    RD1   VDD   VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XND1  D1    RD1   VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

XRD2  D1    RD2   VSS sky130_fd_pr__res_high_po_0p35 l=40
XPD2  DLT   RD2   VDD   VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XND2  DLT   RD2   VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

XPE   DLB   DLT   VDD   VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNE   DLB   DLT   VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Exclusive OR and line driver
* ----------------------------------------------------------------------------

XNA   X     DLB   CKB   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPA   X     DLT   CKB   VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNB   X     DLT   CKT   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPB   X     DLB   CKT   VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

XPO   CLKD  X     VDD   VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.10 ps=3.10
XNO   CLKD  X     VSS   VSS sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.18 as=0.18 pd=1.84 ps=1.84

.ends andecap_doubler
