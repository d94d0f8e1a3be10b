* ----------------------------------------------------------------------------
* andecap.spice  Switched decoupling macro top
* ----------------------------------------------------------------------------

.subckt andecap VDD VSS CLK IBIAS CODE4 CODE3 CODE2 CODE1 CODE0 TEST FORCE SW

XDET   VDD VSS CLK IBIAS CODE4 CODE3 CODE2 CODE1 CODE0 TEST FORCE SW SWB andecap_detector
XARR   SW VDD VSS andecap_array

.ends andecap
