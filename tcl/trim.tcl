# ----------------------------------------------------------------------------
# trim.tcl  Trim code search and FORCE sweep stimulus
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] check.tcl]

namespace eval trim {
    namespace import ::check::number
}

# ----------------------------------------------------------------------------
# Code search
# ----------------------------------------------------------------------------

# A reading is a number, or a bound {below X} or {above X} from a probe
# that only looked near the target. As an interval of V_SW:
proc trim::interval {reading} {
    if {[llength $reading] == 2} {
        lassign $reading side limit
        number "trim probe bound" $limit
        switch -- $side {
            below   { return [list -Inf $limit] }
            above   { return [list $limit Inf] }
        }
        error "trim: bad probe bound \"$reading\""
    }
    number "trim probe" $reading
    return [list $reading $reading]
}

# V_SW at one code, each code probed once. A reading that breaks the
# monotonic law is kept and listed, because a tester has only its readings.
# With exact set, a bound in the cache is probed again by that command.
proc trim::measure {probe code cache_name reversals_name {exact ""}} {
    upvar 1 $cache_name cache
    upvar 1 $reversals_name reversals
    if {[dict exists $cache $code]} {
        set value [dict get $cache $code]
        if {$exact eq "" || [llength $value] == 1} {
            return $value
        }
        set probe $exact
    }
    set value [{*}$probe $code]
    lassign [interval $value] low high
    if {$probe eq $exact && $low != $high} {
        error "trim: exact probe at code $code gave a bound \"$value\""
    }

    # Monotonic law, on bounds only where they prove it broken
    dict for {other seen} $cache {
        if {$other == $code} {
            continue
        }
        lassign [interval $seen] seen_low seen_high
        if {($other < $code && $seen_low > $high) || ($other > $code && $seen_high < $low)} {
            lappend reversals [list $other $seen $code $value]
        }
    }
    dict set cache $code $value
    return $value
}

# Distance of a reading from the target, as the range {nearest farthest}
proc trim::distance {reading target_mv} {
    lassign [interval $reading] low high
    if {$low <= $target_mv && $target_mv <= $high} {
        set near 0.0
    } else {
        set near [expr {min(abs($low - $target_mv), abs($high - $target_mv))}]
    }
    return [list $near [expr {max(abs($low - $target_mv), abs($high - $target_mv))}]]
}

# probe reads V_SW at a code and may return a bound; exact must return a
# number and is called where a bound cannot decide (by default probe).
proc trim::search {probe target_mv {bits 5} {exact ""}} {
    if {[llength $probe] == 0} {
        error "trim: empty probe command"
    }
    if {$exact eq ""} {
        set exact $probe
    }
    number "trim target" $target_mv
    if {![string is integer -strict $bits] || $bits < 1 || $bits > 16} {
        error "trim: bad bit count \"$bits\""
    }
    set maximum [expr {(1 << $bits) - 1}]
    set cache     [dict create]
    set reversals {}

    # Successive approximation
    set code 0
    for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} {
        set trial [expr {$code | (1 << $bit)}]
        lassign [interval [measure $probe $trial cache reversals]] low high
        if {$high > $target_mv && $low <= $target_mv} {
            lassign [interval [measure $probe $trial cache reversals $exact]] low high
        }
        if {$high <= $target_mv} {
            set code $trial
        }
    }

    # Nearest of code and code+1. A bound decides only where its whole
    # range lies on one side of the other reading.
    set best [measure $probe $code cache reversals]
    if {$code < $maximum} {
        set next  [expr {$code + 1}]
        set above [measure $probe $next cache reversals]
        lassign [distance $best $target_mv]  best_near best_far
        lassign [distance $above $target_mv] above_near above_far
        if {!($above_far < $best_near) && !($above_near >= $best_far)} {
            set best  [measure $probe $code cache reversals $exact]
            set above [measure $probe $next cache reversals $exact]
        }
        lassign [distance $best $target_mv]  best_near best_far
        lassign [distance $above $target_mv] above_near
        if {$above_near < $best_near} {
            incr code
            set best $above
        }
    }
    set best [measure $probe $code cache reversals $exact]

    set probes {}
    dict for {trial value} $cache {
        lappend probes [list $trial $value]
    }
    return [dict create code $code vsw_mv $best probes $probes reversals $reversals]
}

# ----------------------------------------------------------------------------
# FORCE sweep
# ----------------------------------------------------------------------------

proc trim::force_steps {vdd start_mv stop_mv step_mv} {
    number "trim vdd"         $vdd
    number "trim sweep start" $start_mv
    number "trim sweep stop"  $stop_mv
    number "trim sweep step"  $step_mv
    if {$vdd <= 0} {
        error "trim: vdd must be positive, got $vdd"
    }
    if {$step_mv <= 0} {
        error "trim: sweep step must be positive, got $step_mv"
    }
    if {$stop_mv < $start_mv} {
        error "trim: sweep stop $stop_mv below start $start_mv"
    }
    if {$start_mv < 0 || $stop_mv >= 1000.0 * $vdd} {
        error "trim: sweep $start_mv to $stop_mv mV outside 0 to $vdd V"
    }

    # The small margin keeps a stop that is an exact multiple of the step.
    set count [expr {int(floor(($stop_mv - $start_mv) / double($step_mv) + 1e-9)) + 1}]
    set steps {}
    for {set index 0} {$index < $count} {incr index} {
        lappend steps [expr {$start_mv + $index * $step_mv}]
    }
    return $steps
}

# Slot start of each step. The first level may be reached by a longer
# edge (t_first), so that the move from VDD is a ramp as a tester's source
# slews a large step, and its slot is longer by as much, so that every
# level is held for t_hold - t_edge after its edge.
proc trim::slots {t_begin n t_hold t_edge t_first} {
    number "trim begin time"      $t_begin
    number "trim hold time"       $t_hold
    number "trim edge time"       $t_edge
    number "trim first edge time" $t_first
    if {![string is integer -strict $n] || $n < 1} {
        error "trim: bad step count \"$n\""
    }
    if {$t_begin <= 0 || $t_edge <= 0 || $t_hold <= $t_edge
            || $t_first < $t_edge || $t_hold <= $t_first} {
        error "trim: need 0 < begin, 0 < edge <= first edge < hold,\
            got $t_begin, $t_edge, $t_first, $t_hold"
    }
    set starts [list $t_begin]
    for {set index 1} {$index < $n} {incr index} {
        lappend starts [expr {$t_begin + $t_first - $t_edge + $index * $t_hold}]
    }
    return $starts
}

proc trim::force_pwl {vdd t_begin offsets t_hold t_edge {t_first ""}} {
    number "trim vdd" $vdd
    if {$t_first eq ""} {
        set t_first $t_edge
    }
    if {$vdd <= 0} {
        error "trim: vdd must be positive, got $vdd"
    }
    if {[llength $offsets] == 0} {
        error "trim: no FORCE offsets"
    }
    set starts [slots $t_begin [llength $offsets] $t_hold $t_edge $t_first]
    set extra  [expr {$t_first - $t_edge}]

    # Flat start
    set points [list 0 $vdd $t_begin $vdd]

    # One slot per offset
    foreach offset $offsets slot $starts {
        number "trim FORCE offset" $offset
        if {$offset < 0 || $offset >= 1000.0 * $vdd} {
            error "trim: FORCE offset $offset mV outside 0 to $vdd V"
        }
        set level [expr {$vdd - $offset / 1000.0}]
        if {$slot == $t_begin} {
            lappend points [expr {$slot + $t_first}] $level [expr {$slot + $extra + $t_hold}] $level
        } else {
            lappend points [expr {$slot + $t_edge}] $level [expr {$slot + $t_hold}] $level
        }
    }
    return $points
}

# Read window of each step, {from to}: from its level's edge to t_guard
# before its slot ends
proc trim::read_windows {t_begin n t_hold t_edge t_guard {t_first ""}} {
    if {$t_first eq ""} {
        set t_first $t_edge
    }
    number "trim guard time" $t_guard
    set starts [slots $t_begin $n $t_hold $t_edge $t_first]
    if {$t_guard <= 0 || $t_guard >= $t_hold - $t_edge} {
        error "trim: need 0 < guard < hold - edge, got $t_guard, $t_hold, $t_edge"
    }
    set extra [expr {$t_first - $t_edge}]
    set windows {}
    foreach slot $starts {
        if {$slot == $t_begin} {
            lappend windows [list [expr {$slot + $t_first}] [expr {$slot + $extra + $t_hold - $t_guard}]]
        } else {
            lappend windows [list [expr {$slot + $t_edge}] [expr {$slot + $t_hold - $t_guard}]]
        }
    }
    return $windows
}
