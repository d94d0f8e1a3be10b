# ----------------------------------------------------------------------------
# andecap.tcl  Loads the measurement and trim code
# ----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
foreach file {ngspice ring threshold trim macro sweep phases} {
    source [file join $here $file.tcl]
}
unset here file
