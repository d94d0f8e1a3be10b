* ----------------------------------------------------------------------------
* andecap_comparator.spice  Edge arbiters writing one SR state
* ----------------------------------------------------------------------------

.subckt andecap_comparator CKP CKN INP INN SW SWB DUMP VDD VSS

* ----------------------------------------------------------------------------
* Arbiter A, rising CKP against rising INP
* ----------------------------------------------------------------------------

* A StrongARM whose tail opens on the constant edge and whose pair compares
* CKP (set side) with INP (reset side). A variable edge that came first
* has its gate fully up when the tail opens, so the reset side wins, and a
* late one loses to CKP. The tail closes as soon as CKP falls, so the
* decision is released at once and can never be overturned by a variable
* pin that is still high. The precharge also follows CKP alone, because a
* variable pin that falls first would otherwise reopen the other side. INP
* carries dummies of the tail and precharge gates, so the pins stay matched.

* Every arbiter device is twice the schematic's first size, for the drawn
* wiring: the regenerative nodes carry 15 to 27 fF of wire, and at the first
* size the extracted arbiter took 260 ps from its constant edge to a
* decision at tt, and the state write 190 ps more (design notes, section 8).

* Tail, and a foot that adds little series resistance
XAT   TAIL_A    CKP       FOOT_A    VSS sky130_fd_pr__nfet_01v8 w=3  l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XAF   FOOT_A    OK        VSS       VSS sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58

* Input pair
XAIS  DRAIN_AS  CKP       TAIL_A    VSS sky130_fd_pr__nfet_01v8 w=3  l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XAIR  DRAIN_AR  INP       TAIL_A    VSS sky130_fd_pr__nfet_01v8 w=3  l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* Regenerative pair, NMOS as wide as the input pair
XANS  SET_A_N   RESET_A_N DRAIN_AS  VSS sky130_fd_pr__nfet_01v8 w=3  l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XANR  RESET_A_N SET_A_N   DRAIN_AR  VSS sky130_fd_pr__nfet_01v8 w=3  l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XAPS  SET_A_N   RESET_A_N VDD       VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
XAPR  RESET_A_N SET_A_N   VDD       VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58

* Precharge
XAQS  SET_A_N   CKP       VDD       VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
XAQR  RESET_A_N CKP       VDD       VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
XADS  DRAIN_AS  CKP       VDD       VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XADR  DRAIN_AR  CKP       VDD       VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* Dummies of the tail and precharge gates, equal in gate area
XATD  VSS       INP       VSS       VSS sky130_fd_pr__nfet_01v8 w=3  l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XAQD  VDD       INP       VDD       VDD sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16  as=1.16  pd=8.58 ps=8.58
XADD  VDD       INP       VDD       VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

* Release on clock loss, since a stopped clock can hold CKP high (minimum size)
XAKS  SET_A_N   OK        VDD       VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XAKR  RESET_A_N OK        VDD       VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Arbiter B, rising CKN against rising INN
* ----------------------------------------------------------------------------

* Tail, and a foot that adds little series resistance
XBT   TAIL_B    CKN       FOOT_B    VSS sky130_fd_pr__nfet_01v8 w=3  l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XBF   FOOT_B    OK        VSS       VSS sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58

* Input pair
XBIS  DRAIN_BS  CKN       TAIL_B    VSS sky130_fd_pr__nfet_01v8 w=3  l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XBIR  DRAIN_BR  INN       TAIL_B    VSS sky130_fd_pr__nfet_01v8 w=3  l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* Regenerative pair, NMOS as wide as the input pair
XBNS  SET_B_N   RESET_B_N DRAIN_BS  VSS sky130_fd_pr__nfet_01v8 w=3  l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XBNR  RESET_B_N SET_B_N   DRAIN_BR  VSS sky130_fd_pr__nfet_01v8 w=3  l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XBPS  SET_B_N   RESET_B_N VDD       VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
XBPR  RESET_B_N SET_B_N   VDD       VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58

* Precharge
XBQS  SET_B_N   CKN       VDD       VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
XBQR  RESET_B_N CKN       VDD       VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
XBDS  DRAIN_BS  CKN       VDD       VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XBDR  DRAIN_BR  CKN       VDD       VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* Dummies of the tail and precharge gates, equal in gate area
XBTD  VSS       INN       VSS       VSS sky130_fd_pr__nfet_01v8 w=3  l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XBQD  VDD       INN       VDD       VDD sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16  as=1.16  pd=8.58 ps=8.58
XBDD  VDD       INN       VDD       VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

* Release on clock loss, since a stopped clock can hold CKN high (minimum size)
XBKS  SET_B_N   OK        VDD       VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XBKR  RESET_B_N OK        VDD       VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* SR state
* ----------------------------------------------------------------------------

* Either arbiter writes the one state node, so SW follows the latest
* decision. A reset output pulls STATE_N up at once, and a set output pulls
* it down through one small inverter, so the arbiters carry light and equal
* loads. A weak keeper holds the state between decisions. A decision still
* held by the other arbiter is released as its constant pin falls, which
* is also when the new decision starts.

* Set inverters, twice the first size like the arbiters
XSAP  SET_A     SET_A_N   VDD       VDD sky130_fd_pr__pfet_01v8 w=3.2  l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
XSAN  SET_A     SET_A_N   VSS       VSS sky130_fd_pr__nfet_01v8 w=1.6  l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XSBP  SET_B     SET_B_N   VDD       VDD sky130_fd_pr__pfet_01v8 w=3.2  l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
XSBN  SET_B     SET_B_N   VSS       VSS sky130_fd_pr__nfet_01v8 w=1.6  l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78

* Dummy gates, so that each set output carries the load of its reset output
XSDA  VDD       SET_A_N   VDD       VDD sky130_fd_pr__pfet_01v8 w=3.4  l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38
XSDB  VDD       SET_B_N   VDD       VDD sky130_fd_pr__pfet_01v8 w=3.4  l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38

* Writes, wide because STATE_N drives both output stages and carries
* about 27 fF of wire
XWRA  STATE_N   RESET_A_N VDD       VDD sky130_fd_pr__pfet_01v8 w=8    l=0.15 ad=2.32  as=2.32  pd=16.6 ps=16.6
XWRB  STATE_N   RESET_B_N VDD       VDD sky130_fd_pr__pfet_01v8 w=8    l=0.15 ad=2.32  as=2.32  pd=16.6 ps=16.6
XWSA  STATE_N   SET_A     VSS       VSS sky130_fd_pr__nfet_01v8 w=6    l=0.15 ad=1.74  as=1.74  pd=12.6 ps=12.6
XWSB  STATE_N   SET_B     VSS       VSS sky130_fd_pr__nfet_01v8 w=6    l=0.15 ad=1.74  as=1.74  pd=12.6 ps=12.6

* Clear on clock loss, once both arbiters are released. Both keeper nodes
* are driven, because one weak device alone stalls against the keeper at
* slow and cold.
XCLP  STATE_N   OK        VDD       VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XCLN  STATE     OK_N      VSS       VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* Keeper, with a long feedback inverter that every write overpowers
XKSP  STATE     STATE_N   VDD       VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XKSN  STATE     STATE_N   VSS       VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XKFP  STATE_N   STATE     VDD       VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42
XKFN  STATE_N   STATE     VSS       VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Outputs
* ----------------------------------------------------------------------------

* Output stages. DUMP carries the lighter load, so it leads SW on both edges.
XDP   DUMP      STATE_N   VDD       VDD sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16  as=1.16  pd=8.58 ps=8.58
XDN   DUMP      STATE_N   VSS       VSS sky130_fd_pr__nfet_01v8 w=2.5  l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58

XWP   SW        STATE_N   VDD       VDD sky130_fd_pr__pfet_01v8 w=5    l=0.15 ad=1.45  as=1.45  pd=10.6 ps=10.6
XWN   SW        STATE_N   VSS       VSS sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58

* SWB for the filter's hysteresis segment, a few fF
XWCP  SWB       SW        VDD       VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24  as=0.24  pd=2.26 ps=2.26
XWCN  SWB       SW        VSS       VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Hysteresis loads
* ----------------------------------------------------------------------------

* While SW is high a gate load hangs on each variable pin, so its edges come
* a few ps later and the rail must recover further to clear. The constant
* pins carry the same load behind a switch that never closes, so all four
* pins match at rest. The load PMOS is inverted below about 1.2 V, the part
* of the edge that the arbiters see.
XHAS  INP       SW        HYS_A     VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42 ps=1.42
XHAC  VDD       HYS_A     VDD       VDD sky130_fd_pr__pfet_01v8 w=0.45 l=0.3  ad=0.131 as=0.131 pd=1.48 ps=1.48
XHBS  INN       SW        HYS_B     VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42 ps=1.42
XHBC  VDD       HYS_B     VDD       VDD sky130_fd_pr__pfet_01v8 w=0.45 l=0.3  ad=0.131 as=0.131 pd=1.48 ps=1.48

* Matched dummies. One device each, not two: the pump's two gates on each
* clock pin sit over a node that follows the pin, so they load it about
* half as much as a gate held at VDD, and two dummies made the variable
* line 12 ps slower at equal supplies. The width leaves the variable line
* a few ps slower, which puts a few mV of negative offset into V_SW, where
* the code law has room for it.
XHCS  CKP       VSS       DUMMY_A   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42 ps=1.42
XHCC  VDD       DUMMY_A   VDD       VDD sky130_fd_pr__pfet_01v8 w=0.45 l=0.3  ad=0.131 as=0.131 pd=1.48 ps=1.48
XHDS  CKN       VSS       DUMMY_B   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42 ps=1.42
XHDC  VDD       DUMMY_B   VDD       VDD sky130_fd_pr__pfet_01v8 w=0.45 l=0.3  ad=0.131 as=0.131 pd=1.48 ps=1.48

* ----------------------------------------------------------------------------
* Clock-loss clear
* ----------------------------------------------------------------------------

* Two charge pumps in antiphase keep KEEP high while constant edges come.
* Each pump fills while one constant pin is low and empties into KEEP while
* the other is low. Without edges KEEP leaks away in about 3 ns, OK falls,
* both arbiters are released and the state is cleared. One pump stays on
* KEEP whichever way the clock stops, so the clear time does not depend on
* the stop level.
XKP1  PUMP_P    CKN       VDD       VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XKP2  KEEP      CKP       PUMP_P    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XKP3  PUMP_N    CKP       VDD       VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XKP4  KEEP      CKN       PUMP_N    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Matched dummies. One device each, not two: the pump's two gates on each
* clock pin sit over a node that follows the pin, so they load it about
* half as much as a gate held at VDD, and two dummies made the variable
* line 12 ps slower at equal supplies. The width leaves the variable line
* a few ps slower, which puts a few mV of negative offset into V_SW, where
* the code law has room for it.
XKD2  VDD       INP       VDD       VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.218 as=0.218 pd=2.08 ps=2.08
XKD4  VDD       INN       VDD       VDD sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.218 as=0.218 pd=2.08 ps=2.08

* Pump and hold capacitors, about 5 fF each
XKC1  VSS       PUMP_P    VSS       VSS sky130_fd_pr__nfet_01v8 w=1    l=0.6  ad=0.29  as=0.29  pd=2.58 ps=2.58
XKC2  VSS       PUMP_N    VSS       VSS sky130_fd_pr__nfet_01v8 w=1    l=0.6  ad=0.29  as=0.29  pd=2.58 ps=2.58
XKC3  VSS       KEEP      VSS       VSS sky130_fd_pr__nfet_01v8 w=1    l=0.6  ad=0.29  as=0.29  pd=2.58 ps=2.58

* Leak, long enough for a clear after about 3 ns and not within 0.75 ns
XKL   KEEP      VDD       VSS       VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10   ad=0.122 as=0.122 pd=1.42 ps=1.42

* OK buffer, minimum size
XKIP  OK_N      KEEP      VDD       VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42 ps=1.42
XKIN  OK_N      KEEP      VSS       VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42 ps=1.42
XKOP  OK        OK_N      VDD       VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XKON  OK        OK_N      VSS       VSS sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends andecap_comparator
