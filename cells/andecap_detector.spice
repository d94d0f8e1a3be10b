* ----------------------------------------------------------------------------
* andecap_detector.spice  Droop detector wiring
* ----------------------------------------------------------------------------

.subckt andecap_detector VDD VSS CLK IBIAS CODE4 CODE3 CODE2 CODE1 CODE0 TEST FORCE SW SWB

XFILT  VDD VFILT CODE4 CODE3 CODE2 CODE1 CODE0 SWB IBIAS VBN VBP VSS andecap_filter

* Constant line on VFILT, variable line on VDD or FORCE
XLCON  CLK CKP CKN VFILT VFILT VSS  VBN VBP VDD VSS andecap_delay_line
XLVAR  CLK INP INN VDD   FORCE TEST VBN VBP VDD VSS andecap_delay_line

XCOMP  CKP CKN INP INN SW SWB VDD VSS andecap_comparator

.ends andecap_detector
