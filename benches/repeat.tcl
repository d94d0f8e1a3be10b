# ----------------------------------------------------------------------------
# repeat.tcl  Repeatability of the threshold read
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] .. tcl andecap.tcl]

# Fine reads of one code, each from its own start, so the 0.05 mV steps
# fall on a different grid every time. The last two come straight after a
# read at the lowest and at the highest code, so they also show whether
# the settle after the largest code changes is long enough.
set code   16
set starts {1.0 0.83 0.66 0.52}
set others {0 31}

proc fine_read {tag code start} {
    set fine [sweep::threshold $tag $code "" 0.05 $start 30]
    return [dict get $fine vsw_mv]
}

macro::main {
    set coarse [sweep::threshold coarse $code ""]
    set reads {}
    set index 0
    foreach back $starts {
        set start [expr {max(0.0, [dict get $coarse vsw_mv] - $back)}]
        lappend reads [fine_read fine$index $code $start]
        puts [format "read %d from %.2f mV: %.2f mV" $index $start [lindex $reads end]]
        incr index
    }
    set same [expr {[tcl::mathfunc::max {*}$reads] - [tcl::mathfunc::min {*}$reads]}]

    foreach other $others {
        sweep::threshold before$other $other ""
        set start [expr {max(0.0, [dict get $coarse vsw_mv] - 1.0)}]
        lappend reads [fine_read after$other $code $start]
        puts [format "read after code %d from %.2f mV: %.2f mV" $other $start [lindex $reads end]]
    }

    macro::figure coarse_mv [dict get $coarse vsw_mv]
    macro::figure same_code_spread_mv $same
    macro::figure spread_mv [expr {[tcl::mathfunc::max {*}$reads] - [tcl::mathfunc::min {*}$reads]}]
}
