* ----------------------------------------------------------------------------
* andecap_delay_line.spice  placeholder
* ----------------------------------------------------------------------------
