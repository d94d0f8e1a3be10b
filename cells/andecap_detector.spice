* ----------------------------------------------------------------------------
* andecap_detector.spice  Droop detector wiring
* ----------------------------------------------------------------------------

.subckt andecap_detector VDD VSS CLK IBIAS CODE4 CODE3 CODE2 CODE1 CODE0 TEST FORCE SW DUMP IBA

XFILT  VDD VFILT CODE4 CODE3 CODE2 CODE1 CODE0 SWB IBIAS VBN VBP IBA VSS andecap_filter
XDBL   CLK CLKD VDD VSS andecap_doubler

* Constant line on VFILT, variable line on VDD or FORCE
XLCON  CLKD CKP CKN VFILT VFILT VSS  VBP VDD VSS andecap_delay_line
XLVAR  CLKD INP INN VDD   FORCE TEST VBP VDD VSS andecap_delay_line

XCOMP  CKP CKN INP INN SW SWB DUMP VDD VSS andecap_comparator

.ends andecap_detector
