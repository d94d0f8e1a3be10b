* ----------------------------------------------------------------------------
* andecap_comparator.spice  placeholder
* ----------------------------------------------------------------------------
