# ----------------------------------------------------------------------------
# repeat.tcl  Repeatability of the threshold read
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] .. tcl andecap.tcl]

# Fine reads of one code, each from its own start, so the 0.05 mV steps
# fall on a different grid every time
set code   16
set starts {1.0 0.83 0.66 0.52}

macro::main {
    set coarse [sweep::threshold coarse $code ""]
    set reads {}
    set index 0
    foreach back $starts {
        set start [expr {max(0.0, [dict get $coarse vsw_mv] - $back)}]
        set fine  [sweep::threshold fine$index $code "" 0.05 $start 30]
        lappend reads [dict get $fine vsw_mv]
        puts [format "read %d from %.2f mV: %.2f mV" $index $start [lindex $reads end]]
        incr index
    }
    macro::figure coarse_mv [dict get $coarse vsw_mv]
    macro::figure spread_mv [expr {[tcl::mathfunc::max {*}$reads] - [tcl::mathfunc::min {*}$reads]}]
}
