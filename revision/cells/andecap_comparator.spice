* ----------------------------------------------------------------------------
* andecap_comparator.spice  Four edge arbiters writing one latch
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Arbiter
* ----------------------------------------------------------------------------

.subckt andecap_comparator_arbiter CK IN SET_PULSE RESET_PULSE VDD VSS

* Input pair, CK on the set side. With XT they hold CK to the 3 um of
* nfet gate that the lines are sized for.
XIS    DRAIN_S         CK              TAIL      VSS  sky130_fd_pr__nfet_01v8 w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58   ps=3.58
XIR    DRAIN_R         IN              TAIL      VSS  sky130_fd_pr__nfet_01v8 w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58   ps=3.58

* Split tail. The foot is wide because it sits in a four-high stack.
XT     TAIL            CK              FOOT      VSS  sky130_fd_pr__nfet_01v8 w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58   ps=3.58
XF     FOOT            EN              VSS       VSS  sky130_fd_pr__nfet_01v8 w=3     l=0.15  ad=0.87   as=0.87   pd=6.58   ps=6.58

* Regenerative pair. The NMOS pair shares the offset with the input pair,
* so it is widened for matching. The PMOS hardly moves the flip skew.
XNS    SET_N           RESET_N         DRAIN_S   VSS  sky130_fd_pr__nfet_01v8 w=2.5   l=0.15  ad=0.725  as=0.725  pd=5.58   ps=5.58
XNR    RESET_N         SET_N           DRAIN_R   VSS  sky130_fd_pr__nfet_01v8 w=2.5   l=0.15  ad=0.725  as=0.725  pd=5.58   ps=5.58
XPS    SET_N           RESET_N         VDD       VDD  sky130_fd_pr__pfet_01v8 w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XPR    RESET_N         SET_N           VDD       VDD  sky130_fd_pr__pfet_01v8 w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58

* Precharge on CK low and after the write. XES and XER end the write
* pulse, so they are sized for the pulse at slow.
XQS    SET_N           CK              VDD       VDD  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XQR    RESET_N         CK              VDD       VDD  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XES    SET_N           EN              VDD       VDD  sky130_fd_pr__pfet_01v8 w=2.5   l=0.15  ad=0.725  as=0.725  pd=5.58   ps=5.58
XER    RESET_N         EN              VDD       VDD  sky130_fd_pr__pfet_01v8 w=2.5   l=0.15  ad=0.725  as=0.725  pd=5.58   ps=5.58

* Decision inverters, PMOS-heavy to trip early on the falling node
XSIP   SET_PULSE       SET_N           VDD       VDD  sky130_fd_pr__pfet_01v8 w=2.5   l=0.15  ad=0.725  as=0.725  pd=5.58   ps=5.58
XSIN   SET_PULSE       SET_N           VSS       VSS  sky130_fd_pr__nfet_01v8 w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XRIP   RESET_PULSE     RESET_N         VDD       VDD  sky130_fd_pr__pfet_01v8 w=2.5   l=0.15  ad=0.725  as=0.725  pd=5.58   ps=5.58
XRIN   RESET_PULSE     RESET_N         VSS       VSS  sky130_fd_pr__nfet_01v8 w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58

* Write timer. EN is pulled low by the decision and held until CK falls,
* so the arbiter stays in precharge at either stopped pin level.
XHS    EN              SET_PULSE       VSS       VSS  sky130_fd_pr__nfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
XHR    EN              RESET_PULSE     VSS       VSS  sky130_fd_pr__nfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
XHP    EN              CK              VDD       VDD  sky130_fd_pr__pfet_01v8 w=0.6   l=0.15  ad=0.174  as=0.174  pd=1.78   ps=1.78

* Pin dummies, equal to XT and the three PMOS gates on CK
XDMN   VSS             IN              VSS       VSS  sky130_fd_pr__nfet_01v8 w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58   ps=3.58
XDMP   VDD             IN              VDD       VDD  sky130_fd_pr__pfet_01v8 w=1.44  l=0.15  ad=0.4176 as=0.4176 pd=3.46   ps=3.46

* Wire loads
CWSETN         SET_N           VSS  5f
CWRESETN       RESET_N         VSS  5f
CWDRAINS       DRAIN_S         VSS  5f
CWDRAINR       DRAIN_R         VSS  5f
CWSETPULSE     SET_PULSE       VSS  2f
CWRESETPULSE   RESET_PULSE     VSS  2f
CWTAIL         TAIL            VSS  2f
CWFOOT         FOOT            VSS  2f
CWEN           EN              VSS  2f

.ends andecap_comparator_arbiter

.subckt andecap_comparator CKP0 CKN0 CKP90 CKN90 INP0 INN0 INP90 INN90 SW SWB DUMP VDD VSS

* ----------------------------------------------------------------------------
* Arbiters
* ----------------------------------------------------------------------------

XA0P   CKP0   INP0   SET_PULSE_0P   RESET_PULSE_0P   VDD VSS andecap_comparator_arbiter
XA90P  CKP90  INP90  SET_PULSE_90P  RESET_PULSE_90P  VDD VSS andecap_comparator_arbiter
XA0N   CKN0   INN0   SET_PULSE_0N   RESET_PULSE_0N   VDD VSS andecap_comparator_arbiter
XA90N  CKN90  INN90  SET_PULSE_90N  RESET_PULSE_90N  VDD VSS andecap_comparator_arbiter

* ----------------------------------------------------------------------------
* Write merge
* ----------------------------------------------------------------------------

* Set pulses, NOR of four. The PMOS stack only ends the pulse, and the
* release assist below does most of that, so it is kept narrow.
XMS0P  LATCH_SET_N     SET_PULSE_0P    VSS           VSS  sky130_fd_pr__nfet_01v8 w=3     l=0.15  ad=0.87   as=0.87   pd=6.58   ps=6.58
XMS90P LATCH_SET_N     SET_PULSE_90P   VSS           VSS  sky130_fd_pr__nfet_01v8 w=3     l=0.15  ad=0.87   as=0.87   pd=6.58   ps=6.58
XMS0N  LATCH_SET_N     SET_PULSE_0N    VSS           VSS  sky130_fd_pr__nfet_01v8 w=3     l=0.15  ad=0.87   as=0.87   pd=6.58   ps=6.58
XMS90N LATCH_SET_N     SET_PULSE_90N   VSS           VSS  sky130_fd_pr__nfet_01v8 w=3     l=0.15  ad=0.87   as=0.87   pd=6.58   ps=6.58
XPS0P  SET_STACK_1     SET_PULSE_0P    VDD           VDD  sky130_fd_pr__pfet_01v8 w=4     l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58
XPS90P SET_STACK_2     SET_PULSE_90P   SET_STACK_1   VDD  sky130_fd_pr__pfet_01v8 w=4     l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58
XPS0N  SET_STACK_3     SET_PULSE_0N    SET_STACK_2   VDD  sky130_fd_pr__pfet_01v8 w=4     l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58
XPS90N LATCH_SET_N     SET_PULSE_90N   SET_STACK_3   VDD  sky130_fd_pr__pfet_01v8 w=4     l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58

* Reset pulses. This NOR fires on every decision at rest, so its NMOS are
* kept narrower than the set side.
XMR0P  LATCH_RESET_N   RESET_PULSE_0P  VSS           VSS  sky130_fd_pr__nfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMR90P LATCH_RESET_N   RESET_PULSE_90P VSS           VSS  sky130_fd_pr__nfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMR0N  LATCH_RESET_N   RESET_PULSE_0N  VSS           VSS  sky130_fd_pr__nfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
XMR90N LATCH_RESET_N   RESET_PULSE_90N VSS           VSS  sky130_fd_pr__nfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
XPR0P  RESET_STACK_1   RESET_PULSE_0P  VDD           VDD  sky130_fd_pr__pfet_01v8 w=3.5   l=0.15  ad=1.015  as=1.015  pd=7.58   ps=7.58
XPR90P RESET_STACK_2   RESET_PULSE_90P RESET_STACK_1 VDD  sky130_fd_pr__pfet_01v8 w=3.5   l=0.15  ad=1.015  as=1.015  pd=7.58   ps=7.58
XPR0N  RESET_STACK_3   RESET_PULSE_0N  RESET_STACK_2 VDD  sky130_fd_pr__pfet_01v8 w=3.5   l=0.15  ad=1.015  as=1.015  pd=7.58   ps=7.58
XPR90N LATCH_RESET_N   RESET_PULSE_90N RESET_STACK_3 VDD  sky130_fd_pr__pfet_01v8 w=3.5   l=0.15  ad=1.015  as=1.015  pd=7.58   ps=7.58

* ----------------------------------------------------------------------------
* Latch
* ----------------------------------------------------------------------------

* Set NAND, near minimum because SW and DUMP carry the load
XSSP   STATE           LATCH_SET_N     VDD           VDD  sky130_fd_pr__pfet_01v8 w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XSHP   STATE           STATE_N         VDD           VDD  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XSHN   STATE           STATE_N         SET_MID       VSS  sky130_fd_pr__nfet_01v8 w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XSSN   SET_MID         LATCH_SET_N     VSS           VSS  sky130_fd_pr__nfet_01v8 w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58

* Reset NAND with the clock-loss clear as its third input. STATE arrives
* last on a set, so it sits at the top of the stack.
XRRP   STATE_N         LATCH_RESET_N   VDD           VDD  sky130_fd_pr__pfet_01v8 w=4     l=0.15  ad=1.16   as=1.16   pd=8.58   ps=8.58
XRHP   STATE_N         STATE           VDD           VDD  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XRCP   STATE_N         CLEAR_N         VDD           VDD  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XRHN   STATE_N         STATE           RESET_MID     VSS  sky130_fd_pr__nfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
XRRN   RESET_MID       LATCH_RESET_N   CLEAR_MID     VSS  sky130_fd_pr__nfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
XRCN   CLEAR_MID       CLEAR_N         VSS           VSS  sky130_fd_pr__nfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58

* Set release assist. Once the latch has flipped, XSA pulls the merged set
* input back up against the rest of the pulse, so a reset at the shortest
* gap never meets a held set. Set pulses only come during a droop, so its
* fight costs nothing at rest.
XSA    LATCH_SET_N     STATE_N         VDD           VDD  sky130_fd_pr__pfet_01v8 w=3     l=0.15  ad=0.87   as=0.87   pd=6.58   ps=6.58

* ----------------------------------------------------------------------------
* Outputs
* ----------------------------------------------------------------------------

* SW and DUMP are copies of the set NAND, so each follows STATE and rises
* one gate after a set write. DUMP has more drive per fF, so it leads SW on
* both edges.
XDSP   DUMP            LATCH_SET_N     VDD           VDD  sky130_fd_pr__pfet_01v8 w=6     l=0.15  ad=1.74   as=1.74   pd=12.58  ps=12.58
XDHP   DUMP            STATE_N         VDD           VDD  sky130_fd_pr__pfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
XDHN   DUMP            STATE_N         DUMP_MID      VSS  sky130_fd_pr__nfet_01v8 w=3.5   l=0.15  ad=1.015  as=1.015  pd=7.58   ps=7.58
XDSN   DUMP_MID        LATCH_SET_N     VSS           VSS  sky130_fd_pr__nfet_01v8 w=3.5   l=0.15  ad=1.015  as=1.015  pd=7.58   ps=7.58
XWSP   SW              LATCH_SET_N     VDD           VDD  sky130_fd_pr__pfet_01v8 w=3     l=0.15  ad=0.87   as=0.87   pd=6.58   ps=6.58
XWHP   SW              STATE_N         VDD           VDD  sky130_fd_pr__pfet_01v8 w=1.5   l=0.15  ad=0.435  as=0.435  pd=3.58   ps=3.58
XWHN   SW              STATE_N         SW_MID        VSS  sky130_fd_pr__nfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58
XWSN   SW_MID          LATCH_SET_N     VSS           VSS  sky130_fd_pr__nfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58   ps=4.58

* SWB for the filter's hysteresis segment
XSBP   SWB             SW              VDD           VDD  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XSBN   SWB             SW              VSS           VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* ----------------------------------------------------------------------------
* Clock-loss clear
* ----------------------------------------------------------------------------

* Every write refreshes KEEP. With no decision KEEP leaks through XKL and
* CLEAR_N falls after about 2 to 4.5 ns.
XKS    KEEP            LATCH_SET_N     VDD           VDD  sky130_fd_pr__pfet_01v8 w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XKR    KEEP            LATCH_RESET_N   VDD           VDD  sky130_fd_pr__pfet_01v8 w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XKC    KEEP            VSS             sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XKL    KEEP            VDD             VSS       VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=5     ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XLOP   LOSS            KEEP            VDD           VDD  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XLON   LOSS            KEEP            VSS           VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XLBP   CLEAR_N         LOSS            VDD           VDD  sky130_fd_pr__pfet_01v8 w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XLBN   CLEAR_N         LOSS            VSS           VSS  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

CWLATCHSETN    LATCH_SET_N     VSS  3f
CWLATCHRESETN  LATCH_RESET_N   VSS  3f
CWSTATE        STATE           VSS  2f
CWSTATEN       STATE_N         VSS  3f
CWDUMPMID      DUMP_MID        VSS  1f
CWSWMID        SW_MID          VSS  1f
CWSW5          SW              VSS  5f
CWSW3          SW              VSS  3f
CWDUMP5        DUMP            VSS  5f
CWSWB2         SWB             VSS  2f
CWKEEP2        KEEP            VSS  2f
CWLOSS2        LOSS            VSS  2f
CWCLEARN2      CLEAR_N         VSS  2f
CWSP0P         SET_PULSE_0P    VSS  3f
CWRP0P         RESET_PULSE_0P  VSS  3f
CWSP90P        SET_PULSE_90P   VSS  3f
CWRP90P        RESET_PULSE_90P VSS  3f
CWSP0N         SET_PULSE_0N    VSS  3f
CWRP0N         RESET_PULSE_0N  VSS  3f
CWSP90N        SET_PULSE_90N   VSS  3f
CWRP90N        RESET_PULSE_90N VSS  3f

.ends andecap_comparator
