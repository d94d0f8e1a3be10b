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
