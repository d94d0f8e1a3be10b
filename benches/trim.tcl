# ----------------------------------------------------------------------------
# trim.tcl  Trim procedure at 27 C
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] .. tcl andecap.tcl]

# "tclsh trim.tcl alone" trims the detector with the array's input stage in
# place of the array (signoff/andecap_detector.toml), and "revision" trims
# the detector's next revision.
macro::arguments $argv trim.tcl

macro::main {
    set trimmed [sweep::trimmed]
    foreach probe [dict get $trimmed probes] {
        puts "probe code [lindex $probe 0]: [lindex $probe 1] mV"
    }
    foreach reversal [dict get $trimmed reversals] {
        lassign $reversal low low_mv high high_mv
        puts "reversal: code $low reads $low_mv mV, code $high reads $high_mv mV"
    }
    macro::figure vsw_mv [dict get $trimmed vsw_mv]
    macro::figure code [dict get $trimmed code] %d
}
