# ----------------------------------------------------------------------------
# offset.tcl  Untrimmed V_SW at mid code, and each latch's threshold
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] .. tcl andecap.tcl]

# Each latch's threshold is its first decision for the later variable edge.
# Once SW is set, the hysteresis load delays the variable edges by a few mV
# worth, so a latch that sets in the same step as SW may lie up to that much
# above the step.
macro::main {
    set sweep::latch_nodes [list \
        latch_a [macro::detector_node xcomp.set_a_n] \
        latch_b [macro::detector_node xcomp.set_b_n]]
    set level  [expr {$macro::vdd / 2.0}]

    # A latch may decide before SW sets, so a sweep whose first step finds
    # either latch set is repeated from 10 mV nearer VDD.
    set start ""
    for {set attempt 0} {$attempt <= $sweep::restarts} {incr attempt} {
        set record [sweep::threshold mid$attempt 16 "" 0.5 $start]
        set early {}
        foreach name {latch_a latch_b} {
            if {[lindex [dict get $record latches $name] 0] > $level} {
                lappend early $name
            }
        }
        set first [lindex [dict get $record offsets] 0]
        if {[llength $early] == 0 || $first <= 0} {
            break
        }
        puts "[join $early {, }] set at the first step, $first mV"
        set start [expr {max(0.0, $first - 10.0)}]
    }
    set thresholds {}
    foreach name {latch_a latch_b} {
        # A latch that never sets in the sweep leaves SW to the other one,
        # and SW then toggles between them (the chatter of DR15).
        if {[catch {threshold::vsw [dict get $record offsets] \
                [dict get $record latches $name] $level} value]} {
            if {![string match "*never asserted*" $value]} {
                error $value
            }
            puts "$name: no set decision up to [lindex [dict get $record offsets] end] mV"
            continue
        }
        lappend thresholds $value
        macro::figure ${name}_mv $value
    }
    macro::figure vsw_mv [dict get $record vsw_mv]
    if {[llength $thresholds] == 2} {
        macro::figure latch_spread_mv [expr {abs([lindex $thresholds 0] - [lindex $thresholds 1])}]
    }
    macro::figure filter_drop_mv [dict get $record vfilt_drop_mv]
}
