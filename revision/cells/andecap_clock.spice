* ----------------------------------------------------------------------------
* andecap_clock.spice  placeholder
* ----------------------------------------------------------------------------
