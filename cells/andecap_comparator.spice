* ----------------------------------------------------------------------------
* andecap_comparator.spice  Both-edge phase comparator with SW drivers
* ----------------------------------------------------------------------------

.subckt andecap_comparator CKP CKN INP INN SW SWB VDD VSS

* ----------------------------------------------------------------------------
* Latch A, rising CLK edge
* ----------------------------------------------------------------------------

* StrongARM with its tail split between the constant edge (CKP) and the
* variable edge (INP), so the latch arbitrates which one rose first. INP
* first pulls RESET_A_N low, CKP first pulls SET_A_N low. A tail clocked by
* CKP alone samples INP against INN some 70 ps late at tt, because the late
* crossing of the inputs overturns the decision until it has regenerated.
* The split cell is mirror-symmetric, so both pins carry equal loads and the
* systematic offset stays within a few ps. Drain precharge clears the
* internal nodes between decisions, so no decision carries over.

* Split tail
XATS  TAIL_A    CKP       VSS       VSS sky130_fd_pr__nfet_01v8 w=3   l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58
XATR  TAIL_A    INP       VSS       VSS sky130_fd_pr__nfet_01v8 w=3   l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58

* Input pair, long for matching
XAIS  DRAIN_AS  CKP       TAIL_A    VSS sky130_fd_pr__nfet_01v8 w=3   l=0.3  ad=0.87  as=0.87  pd=6.58  ps=6.58
XAIR  DRAIN_AR  INP       TAIL_A    VSS sky130_fd_pr__nfet_01v8 w=3   l=0.3  ad=0.87  as=0.87  pd=6.58  ps=6.58

* Regenerative pair
XANS  SET_A_N   RESET_A_N DRAIN_AS  VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58
XANR  RESET_A_N SET_A_N   DRAIN_AR  VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58
XAPS  SET_A_N   RESET_A_N VDD       VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58
XAPR  RESET_A_N SET_A_N   VDD       VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58

* Precharge, cross-gated. Each output is held by the other side's edge, so
* no output can fall while one pin of the pair is still high after the
* falling edges.
XAQS  SET_A_N   INP       VDD       VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58
XAQR  RESET_A_N CKP       VDD       VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58

* Drain precharge, so that no decision leaves charge for the next. Each
* path needs both pins low, so it never fights an evaluation.
XADS1 DRAIN_AS  CKP       PRE_AS    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42
XADS2 PRE_AS    INP       VDD       VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42
XADR1 DRAIN_AR  INP       PRE_AR    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42
XADR2 PRE_AR    CKP       VDD       VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42

* ----------------------------------------------------------------------------
* Latch B, falling CLK edge
* ----------------------------------------------------------------------------

* Same cell on the complementary outputs (CKN against INN)

* Split tail
XBTS  TAIL_B    CKN       VSS       VSS sky130_fd_pr__nfet_01v8 w=3   l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58
XBTR  TAIL_B    INN       VSS       VSS sky130_fd_pr__nfet_01v8 w=3   l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58

* Input pair, long for matching
XBIS  DRAIN_BS  CKN       TAIL_B    VSS sky130_fd_pr__nfet_01v8 w=3   l=0.3  ad=0.87  as=0.87  pd=6.58  ps=6.58
XBIR  DRAIN_BR  INN       TAIL_B    VSS sky130_fd_pr__nfet_01v8 w=3   l=0.3  ad=0.87  as=0.87  pd=6.58  ps=6.58

* Regenerative pair
XBNS  SET_B_N   RESET_B_N DRAIN_BS  VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58
XBNR  RESET_B_N SET_B_N   DRAIN_BR  VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58
XBPS  SET_B_N   RESET_B_N VDD       VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58
XBPR  RESET_B_N SET_B_N   VDD       VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58

* Precharge, cross-gated
XBQS  SET_B_N   INN       VDD       VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58
XBQR  RESET_B_N CKN       VDD       VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58

* Drain precharge
XBDS1 DRAIN_BS  CKN       PRE_BS    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42
XBDS2 PRE_BS    INN       VDD       VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42
XBDR1 DRAIN_BR  INN       PRE_BR    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42
XBDR2 PRE_BR    CKN       VDD       VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42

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
CWRA   RESET_A_N VSS 1.5f
CWSA   SET_A_N   VSS 1.5f
CWRB   RESET_B_N VSS 1.5f
CWSB   SET_B_N   VSS 1.5f
CWHA   HOLD_A    VSS 2f
CWHB   HOLD_B    VSS 2f
CWSW   SW        VSS 5f
CWSWB  SWB       VSS 3f

.ends andecap_comparator
