* ----------------------------------------------------------------------------
* andecap.spice  Switched decoupling macro top
* ----------------------------------------------------------------------------

.subckt andecap VDD VSS CLK IBIAS CODE4 CODE3 CODE2 CODE1 CODE0 TEST FORCE SW

XDET   VDD VSS CLK IBIAS CODE4 CODE3 CODE2 CODE1 CODE0 TEST FORCE SW DUMP IBA andecap_detector
XARR   SW DUMP IBA VDD VSS andecap_array

.ends andecap
