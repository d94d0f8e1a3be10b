* ----------------------------------------------------------------------------
* andecap_comparator.spice  Both-edge phase comparator with SW drivers
* ----------------------------------------------------------------------------

.subckt andecap_comparator CKP CKN INP INN SW SWB VDD VSS

* ----------------------------------------------------------------------------
* Input delay
* ----------------------------------------------------------------------------

* A StrongARM settles its decision some tens of ps after its clock edge, so
* it would take a variable edge that arrives that much late as early. The
* variable line is delayed by two gates to cancel that aperture.
XIP1  INPB      INP       VDD    VDD sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
XIN1  INPB      INP       VSS    VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XIP2  INPD      INPB      VDD    VDD sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
XIN2  INPD      INPB      VSS    VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XIP3  INNB      INN       VDD    VDD sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
XIN3  INNB      INN       VSS    VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XIP4  INND      INNB      VDD    VDD sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
XIN4  INND      INNB      VSS    VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Latch A, rising CLK edge
* ----------------------------------------------------------------------------

* INP already high at the CKP edge means the variable line is faster, so
* that side pulls RESET_A_N low.

* Tail
XATL  TAIL_A    CKP       VSS    VSS sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58

* Input pair, long for matching
XAIR  DRAIN_AR  INPD      TAIL_A VSS sky130_fd_pr__nfet_01v8 w=2   l=0.3  ad=0.58  as=0.58  pd=4.58 ps=4.58
XAIS  DRAIN_AS  INND      TAIL_A VSS sky130_fd_pr__nfet_01v8 w=2   l=0.3  ad=0.58  as=0.58  pd=4.58 ps=4.58

* Regenerative pair
XANR  RESET_A_N SET_A_N   DRAIN_AR VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XANS  SET_A_N   RESET_A_N DRAIN_AS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XAPR  RESET_A_N SET_A_N   VDD    VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XAPS  SET_A_N   RESET_A_N VDD    VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58

* Precharge, minimum
XAQR  RESET_A_N CKP       VDD    VDD sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XAQS  SET_A_N   CKP       VDD    VDD sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XAQDR DRAIN_AR  CKP       VDD    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42 ps=1.42
XAQDS DRAIN_AS  CKP       VDD    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Latch B, falling CLK edge
* ----------------------------------------------------------------------------

* Same cell with the inputs swapped, so INN already high at the CKN edge
* resets.

* Tail
XBTL  TAIL_B    CKN       VSS    VSS sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58

* Input pair, long for matching
XBIR  DRAIN_BR  INND      TAIL_B VSS sky130_fd_pr__nfet_01v8 w=2   l=0.3  ad=0.58  as=0.58  pd=4.58 ps=4.58
XBIS  DRAIN_BS  INPD      TAIL_B VSS sky130_fd_pr__nfet_01v8 w=2   l=0.3  ad=0.58  as=0.58  pd=4.58 ps=4.58

* Regenerative pair
XBNR  RESET_B_N SET_B_N   DRAIN_BR VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XBNS  SET_B_N   RESET_B_N DRAIN_BS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XBPR  RESET_B_N SET_B_N   VDD    VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XBPS  SET_B_N   RESET_B_N VDD    VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58

* Precharge, minimum
XBQR  RESET_B_N CKN       VDD    VDD sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XBQS  SET_B_N   CKN       VDD    VDD sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XBQDR DRAIN_BR  CKN       VDD    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42 ps=1.42
XBQDS DRAIN_BS  CKN       VDD    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Dummy loads
* ----------------------------------------------------------------------------

* Every line output sees one latch clock and one delay inverter, so the
* constant and variable lines stay matched. Dummies have drain and source tied.

* Delay inverter input on CKP and CKN
XDCP1 VDD       CKP       VDD    VDD sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
XDCP2 VSS       CKP       VSS    VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XDCN1 VDD       CKN       VDD    VDD sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
XDCN2 VSS       CKN       VSS    VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58

* Latch clock on INP, copies of tail and precharge
XDPT  VSS       INP       VSS    VSS sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
XDPQ1 VDD       INP       VDD    VDD sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDPQ2 VDD       INP       VDD    VDD sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDPQ3 VDD       INP       VDD    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42 ps=1.42
XDPQ4 VDD       INP       VDD    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42 ps=1.42

* Latch clock on INN
XDNT  VSS       INN       VSS    VSS sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
XDNQ1 VDD       INN       VDD    VDD sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDNQ2 VDD       INN       VDD    VDD sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDNQ3 VDD       INN       VDD    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42 ps=1.42
XDNQ4 VDD       INN       VDD    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Hold latches
* ----------------------------------------------------------------------------

* One NAND latch for each StrongARM. HOLD_x is low while latch x last saw
* the variable line slower.
XAP1  SLOW_A    SET_A_N   VDD    VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XAP2  SLOW_A    HOLD_A    VDD    VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XAN1  SLOW_A    SET_A_N   STK_A1 VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XAN2  STK_A1    HOLD_A    VSS    VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XAP3  HOLD_A    RESET_A_N VDD    VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XAP4  HOLD_A    SLOW_A    VDD    VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XAN3  HOLD_A    RESET_A_N STK_A2 VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XAN4  STK_A2    SLOW_A    VSS    VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58

XBP1  SLOW_B    SET_B_N   VDD    VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XBP2  SLOW_B    HOLD_B    VDD    VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XBN1  SLOW_B    SET_B_N   STK_B1 VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XBN2  STK_B1    HOLD_B    VSS    VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XBP3  HOLD_B    RESET_B_N VDD    VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XBP4  HOLD_B    SLOW_B    VDD    VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XBN3  HOLD_B    RESET_B_N STK_B2 VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XBN4  STK_B2    SLOW_B    VSS    VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Output drivers
* ----------------------------------------------------------------------------

* SW is set when either latch saw the variable line slower and cleared only
* when both saw it faster, so the two latches give one threshold, the lower.
XWP1  SW        HOLD_A    VDD    VDD sky130_fd_pr__pfet_01v8 w=4   l=0.15 ad=1.16  as=1.16  pd=8.58 ps=8.58
XWP2  SW        HOLD_B    VDD    VDD sky130_fd_pr__pfet_01v8 w=4   l=0.15 ad=1.16  as=1.16  pd=8.58 ps=8.58
XWN1  SW        HOLD_A    STK_W  VSS sky130_fd_pr__nfet_01v8 w=4   l=0.15 ad=1.16  as=1.16  pd=8.58 ps=8.58
XWN2  STK_W     HOLD_B    VSS    VSS sky130_fd_pr__nfet_01v8 w=4   l=0.15 ad=1.16  as=1.16  pd=8.58 ps=8.58

* SWB for the hysteresis segment
XWBP  SWB       SW        VDD    VDD sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
XWBN  SWB       SW        VSS    VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

CWCKP  CKP       VSS 3f
CWCKN  CKN       VSS 3f
CWINP  INP       VSS 3f
CWINN  INN       VSS 3f
CWINPD INPD      VSS 2f
CWINND INND      VSS 2f
CWRA   RESET_A_N VSS 1.5f
CWSA   SET_A_N   VSS 1.5f
CWRB   RESET_B_N VSS 1.5f
CWSB   SET_B_N   VSS 1.5f
CWHA   HOLD_A    VSS 2f
CWHB   HOLD_B    VSS 2f
CWSW   SW        VSS 5f
CWSWB  SWB       VSS 3f

.ends andecap_comparator
