# ----------------------------------------------------------------------------
# ring.tcl  Ring peak-to-peak, suppression and toggles
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] check.tcl]

namespace eval ring {
    namespace import ::check::number
}

# Waveform values over [t_from, t_to], both edges interpolated
proc ring::window {times values t_from t_to} {
    if {[llength $times] != [llength $values]} {
        error "ring: [llength $times] times against [llength $values] values"
    }
    if {[llength $times] < 2} {
        error "ring: need at least 2 points, got [llength $times]"
    }
    number "ring window start" $t_from
    number "ring window end"   $t_to
    if {$t_to <= $t_from} {
        error "ring: window end $t_to is not after its start $t_from"
    }

    # Record check
    set previous ""
    foreach time $times value $values {
        number "ring time"  $time
        number "ring value" $value
        if {$previous ne "" && $time <= $previous} {
            error "ring: times do not increase at $time"
        }
        set previous $time
    }
    # Printed times are rounded, so an edge that misses the
    # record by less than a millionth of its span is taken as on it.
    set slack [expr {1e-6 * ([lindex $times end] - [lindex $times 0])}]
    if {$t_from < [lindex $times 0] && $t_from >= [lindex $times 0] - $slack} {
        set t_from [lindex $times 0]
    }
    if {$t_to > [lindex $times end] && $t_to <= [lindex $times end] + $slack} {
        set t_to [lindex $times end]
    }
    if {$t_from < [lindex $times 0] || $t_to > [lindex $times end]} {
        error "ring: window $t_from to $t_to outside record\
            [lindex $times 0] to [lindex $times end]"
    }

    # Samples inside
    set result [list [interpolate $times $values $t_from]]
    foreach time $times value $values {
        if {$time > $t_from && $time < $t_to} {
            lappend result $value
        }
    }
    lappend result [interpolate $times $values $t_to]
    return $result
}

proc ring::interpolate {times values time} {
    set upper [lsearch -sorted -real -bisect $times $time]
    if {$upper < 0} {
        set upper 0
    }
    if {$upper >= [llength $times] - 1} {
        return [lindex $values end]
    }
    set t0 [lindex $times  $upper]
    set t1 [lindex $times  $upper+1]
    set v0 [lindex $values $upper]
    set v1 [lindex $values $upper+1]
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# ----------------------------------------------------------------------------
# Ring figures
# ----------------------------------------------------------------------------

proc ring::peak_to_peak {times values t_step t_end} {
    set span [window $times $values $t_step $t_end]
    return [expr {[tcl::mathfunc::max {*}$span] - [tcl::mathfunc::min {*}$span]}]
}

proc ring::suppression_db {pp_reference pp_active} {
    number "ring reference peak-to-peak" $pp_reference
    number "ring active peak-to-peak"    $pp_active
    if {$pp_reference <= 0 || $pp_active <= 0} {
        error "ring: peak-to-peak must be positive, got $pp_reference and $pp_active"
    }
    return [expr {20.0 * log10(double($pp_reference) / $pp_active)}]
}

proc ring::worst {values} {
    if {[llength $values] == 0} {
        error "ring: no suppression values"
    }
    foreach value $values {
        number "ring suppression" $value
    }
    return [tcl::mathfunc::min {*}$values]
}

proc ring::toggles {times values t_from t_to level} {
    number "ring toggle level" $level
    set span [window $times $values $t_from $t_to]

    # A sample exactly on the level keeps the previous side.
    set side  0
    set count 0
    foreach value $span {
        if {$value > $level} {
            set now 1
        } elseif {$value < $level} {
            set now -1
        } else {
            continue
        }
        if {$side != 0 && $now != $side} {
            incr count
        }
        set side $now
    }
    return $count
}

# First crossing of level inside the window, interpolated, or an empty
# string when there is none. direction is rise or fall.
proc ring::first_crossing {times values t_from t_to level {direction rise}} {
    number "ring crossing level" $level
    switch -- $direction {
        rise { set sign 1 }
        fall { set sign -1 }
        default { error "ring: crossing direction must be rise or fall, got \"$direction\"" }
    }
    window $times $values $t_from $t_to
    set previous_time  ""
    set previous_value ""
    foreach time $times value $values {
        if {$time < $t_from} {
            continue
        }
        if {$time > $t_to} {
            break
        }
        if {$previous_value ne ""
                && $sign * $previous_value <= $sign * $level
                && $sign * $value > $sign * $level} {
            return [expr {$previous_time + ($level - $previous_value)
                * ($time - $previous_time) / ($value - $previous_value)}]
        }
        set previous_time  $time
        set previous_value $value
    }
    return ""
}
