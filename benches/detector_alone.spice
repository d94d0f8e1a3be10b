* ----------------------------------------------------------------------------
* detector_alone.spice  The detector with the array's input stage for a load
* ----------------------------------------------------------------------------
* Takes the place of cells/andecap.spice where the detector is judged alone
* (signoff/andecap_detector.toml). The devices below are those of
* cells/andecap_array.spice that SW, DUMP and IBA meet first, at their sizes
* there; IBA keeps the array's bias diode.

.subckt andecap VDD VSS CLK IBIAS CODE4 CODE3 CODE2 CODE1 CODE0 TEST FORCE SW

XDET  VDD VSS CLK IBIAS CODE4 CODE3 CODE2 CODE1 CODE0 TEST FORCE SW DUMP IBA andecap_detector

* SW: the refill NOR, REFILL = NOR(SW, D2), and its inverter
XRFP1 RF1     SW      VDD  VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRFP2 REFILL  D2      RF1  VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRFN1 REFILL  SW      VSS  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRFN2 REFILL  D2      VSS  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRBP  REFILLB REFILL  VDD  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRBN  REFILLB REFILL  VSS  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* DUMP: the first two drive stages. D2 then drives 134 um of 0.15 um gates
* (S1 and S2 turn-off and S3 drive), about 0.2 pF with the array's wire load.
XD1P  D1      DUMP    VDD  VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XD1N  D1      DUMP    VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XD2P  D2      D1      VDD  VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XD2N  D2      D1      VSS  VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
CD2   D2      VSS     0.2p

* IBA: the array's bias diode
XBD   IBA     IBA     VDD  VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends andecap
