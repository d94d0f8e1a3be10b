* ----------------------------------------------------------------------------
* andecap_filter.spice  Trimmed RC low-pass and line bias
* ----------------------------------------------------------------------------

.subckt andecap_filter VDD VFILT CODE4 CODE3 CODE2 CODE1 CODE0 SWB IBIAS VBN VBP IBA VSS

* ----------------------------------------------------------------------------
* Resistor bank
* ----------------------------------------------------------------------------

* Base segment in high-resistance poly, whose resistance moves 4 % from
* 27 C to 105 C against 9 % for a triode PMOS.
* The law is solved for the detector's schematic with its wire loads, at
* tt: the constant line draws its switching charge, most of it for drawn
* wiring, from VFILT through the bank, and V_SW stands about 6 mV above
* the drop there (3 to 4 mV on the extraction). Against the law before,
* code 31's conductance is 1.15 times and code 0's 1.22 times, so code 0
* reads under 20 mV and code 31 over 75 mV in both views (design notes,
* section 12). 2.85 um is the nearest width the kit's generator draws;
* 1.41 um long.
XRB   VDD   VFILT VSS sky130_fd_pr__res_high_po_2p85 l=1.41

* Triode PMOS segments, all at one length so that conductance scales with
* width. A 1 on a code bit turns its segment off. The unit is about a
* sixth of the base. 0.38 um long, so that the units keep the 4.2 um
* width of the drawn row.
XR0   VFILT CODE0 VDD VDD sky130_fd_pr__pfet_01v8 w=4.2   l=0.38 ad=1.22 as=1.22 pd=8.98 ps=8.98
XR1   VFILT CODE1 VDD VDD sky130_fd_pr__pfet_01v8 w=8.4   l=0.38 ad=2.44 as=2.44 pd=17.4 ps=17.4
XR2   VFILT CODE2 VDD VDD sky130_fd_pr__pfet_01v8 w=16.8   l=0.38 ad=4.87 as=4.87 pd=34.2 ps=34.2
XR3   VFILT CODE3 VDD VDD sky130_fd_pr__pfet_01v8 w=33.6  l=0.38 ad=9.74 as=9.74 pd=67.8 ps=67.8
XR4   VFILT CODE4 VDD VDD sky130_fd_pr__pfet_01v8 w=67.2  l=0.38 ad=19.5 as=19.5 pd=135 ps=135

* Hysteresis segment, on while SW is asserted, longer than a unit so that
* the hysteresis stays where the schematic set it
XRH   VFILT SWB   VDD VDD sky130_fd_pr__pfet_01v8 w=4.2   l=0.625 ad=1.22 as=1.22 pd=8.98 ps=8.98

* ----------------------------------------------------------------------------
* Start-up assist
* ----------------------------------------------------------------------------

* The filter settles with R*C (8 to 32 ns over the codes), too slowly to
* reach its level within 100 ns of power-up. TIMER rises with VDD through
* its MIM and drains through 40 kohm of poly, which holds XST on for about
* 30 ns after the ramp. XST charges the 40 pF at about 7 mA. Nothing draws
* current once TIMER is at VSS.
XCT   TIMER VDD   sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XRT   TIMER VSS   VSS sky130_fd_pr__res_high_po_0p35 l=43
XTIP  STARTB TIMER VDD  VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTIN  STARTB TIMER VSS  VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XST   VFILT STARTB VDD  VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58

* IBIAS alone charges the bias decoupling in about 100 ns, so XSB adds
* several times IBIAS while XST is on
XSB   IBIAS STARTB VDD  VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VBP starts near VFILT through its 3 pF and would take over 100 ns to
* fall by the replica's gate voltage on the 20 uA sink, so XSV holds it
* low until the timer ends. The replica then charges it back in a few ns.
XSTP  START STARTB VDD  VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XSTN  START STARTB VSS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSV   VBP   START  VSS  VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* Filter capacitor
* ----------------------------------------------------------------------------

* 24 units of 28.8 um, 40.3 pF: the kit's generator draws units up to 30 um
XCF   VFILT VSS sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8 m=24

* ----------------------------------------------------------------------------
* Bias mirror
* ----------------------------------------------------------------------------

* NMOS diode and a 2x sink (20 uA), the static part of the filter current
* that keeps V_SW up when the clock stops. Half of it flows through the
* replica.
XND   IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNS1  VBP   VBN   VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNS3  VFILT VBN   VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Bias line low-pass, about 9 ns with its decoupling
XRBN  IBIAS VBN   VSS sky130_fd_pr__res_high_po_0p35 l=21

* Replica diode hung from VFILT, the starving devices' type and length, so
* each starving device carries about 13 uA, 4/3 of the replica's, and sits
* near threshold, where its current follows VL - VFILT most steeply
XPR   VBP   VBP   VFILT VFILT sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* Bias decoupling
XCBP  VBP   VFILT sky130_fd_pr__cap_mim_m3_1 w=27.6 l=27.6 m=2
XCBN  VBN   VSS   sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* ----------------------------------------------------------------------------
* Array bias
* ----------------------------------------------------------------------------

* IBA, twice IBIAS, meters the array's link and refill
XNA1  IBA   VBN   VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNA2  IBA   VBN   VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends andecap_filter
