* ----------------------------------------------------------------------------
* andecap_detector.spice  Two-pair droop detector wiring
* ----------------------------------------------------------------------------

.subckt andecap_detector VDD VSS CLK IBIAS CODE4 CODE3 CODE2 CODE1 CODE0 TEST FORCE SW DUMP IBA

XFILT  VDD VFILT CODE4 CODE3 CODE2 CODE1 CODE0 SWB IBIAS VBN VBP IBA VSS andecap_filter
XCLK   CLK C0 C90 VBN VDD VSS andecap_clock

* Constant line on VFILT, variable line on VDD or FORCE. Only the variable
* line's ramps lose the hysteresis current.
XLCON  C0 C90 K0P K0N K90P K90N VFILT VFILT VSS  VBP VBN VSS VDD VSS andecap_delay_line
XLVAR  C0 C90 V0P V0N V90P V90N VDD   FORCE TEST VBP VBN SW  VDD VSS andecap_delay_line

XCOMP  K0P K0N K90P K90N V0P V0N V90P V90N SW SWB DUMP VDD VSS andecap_comparator

.ends andecap_detector
