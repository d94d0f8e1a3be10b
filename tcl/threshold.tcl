# ----------------------------------------------------------------------------
# threshold.tcl  Switch threshold from a FORCE sweep
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] check.tcl]

namespace eval threshold {
    namespace import ::check::number
}

proc threshold::vsw {offsets sw level} {
    if {[llength $offsets] == 0} {
        error "threshold: empty sweep record"
    }
    if {[llength $offsets] != [llength $sw]} {
        error "threshold: [llength $offsets] offsets against [llength $sw] SW samples"
    }
    number "threshold level" $level

    # Pairs by offset
    set pairs {}
    foreach offset $offsets value $sw {
        number "threshold offset"    $offset
        number "threshold SW sample" $value
        lappend pairs [list $offset $value]
    }
    set pairs [lsort -real -index 0 $pairs]
    set previous ""
    foreach pair $pairs {
        if {$previous ne "" && [lindex $pair 0] == $previous} {
            error "threshold: offset $previous appears twice"
        }
        set previous [lindex $pair 0]
    }

    # First asserted step
    lassign [lindex $pairs 0] first value
    if {$value > $level} {
        error "threshold: SW already asserted at $first mV, sweep began past the threshold"
    }
    foreach pair $pairs {
        lassign $pair offset value
        if {$value > $level} {
            return $offset
        }
    }
    error "threshold: SW never asserted up to $offset mV"
}

# Sticky capture of a waveform over each step's read window, a list of
# {from to} in time order: the highest value (or the lowest, with mode min)
# in each window. A run stopped by its own breakpoint ends the list at the
# window that holds its last sample, or that follows the gap holding it,
# and that window takes the last sample too, as a held SW would show it.
proc threshold::captures {times values windows {mode max}} {
    if {$mode ni {max min}} {
        error "threshold: bad capture mode \"$mode\""
    }
    if {[llength $times] != [llength $values]} {
        error "threshold: [llength $times] times against [llength $values] values"
    }
    if {[llength $times] < 2} {
        error "threshold: need at least 2 samples, got [llength $times]"
    }
    if {[llength $windows] == 0} {
        error "threshold: no read windows"
    }
    set previous -Inf
    foreach time $times value $values {
        number "threshold time" $time
        number "threshold value" $value
        if {$time <= $previous} {
            error "threshold: times do not increase at $time"
        }
        set previous $time
    }
    set end  [lindex $times end]
    set last [lindex $values end]

    set result {}
    set index 0
    set count [llength $times]
    set previous_to -Inf
    foreach window $windows {
        if {[llength $window] != 2} {
            error "threshold: bad read window \"$window\""
        }
        lassign $window from to
        number "threshold window start" $from
        number "threshold window end" $to
        if {$to <= $from || $from < $previous_to} {
            error "threshold: read windows out of order at $from to $to"
        }
        if {$end <= $previous_to} {
            break
        }
        while {$index < $count && [lindex $times $index] < $from} {
            incr index
        }
        set picked {}
        for {set next $index} {$next < $count && [lindex $times $next] <= $to} {incr next} {
            lappend picked [lindex $values $next]
        }
        if {$end < $to} {
            lappend picked $last
            lappend result [tcl::mathfunc::$mode {*}$picked]
            break
        }
        if {[llength $picked] == 0} {
            error "threshold: no sample in the read window $from to $to"
        }
        lappend result [tcl::mathfunc::$mode {*}$picked]
        set previous_to $to
    }
    return $result
}
