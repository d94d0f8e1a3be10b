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

# V_SW at one code, each code probed once. A reading that breaks the
# monotonic law is kept and listed, because a tester has only its readings.
proc trim::measure {probe code cache_name reversals_name} {
    upvar 1 $cache_name cache
    upvar 1 $reversals_name reversals
    if {[dict exists $cache $code]} {
        return [dict get $cache $code]
    }
    set value [{*}$probe $code]
    number "trim probe at code $code" $value

    # Monotonic law
    dict for {other seen} $cache {
        if {($other < $code && $seen > $value) || ($other > $code && $seen < $value)} {
            lappend reversals [list $other $seen $code $value]
        }
    }
    dict set cache $code $value
    return $value
}

proc trim::search {probe target_mv {bits 5}} {
    if {[llength $probe] == 0} {
        error "trim: empty probe command"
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
        if {[measure $probe $trial cache reversals] <= $target_mv} {
            set code $trial
        }
    }

    # Nearest of code and code+1
    set best [measure $probe $code cache reversals]
    if {$code < $maximum} {
        set above [measure $probe [expr {$code + 1}] cache reversals]
        if {abs($above - $target_mv) < abs($best - $target_mv)} {
            incr code
            set best $above
        }
    }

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

# The first slot may take a longer edge (t_first), so that the move from
# VDD to the first level is a ramp, as a tester's source slews a large step.
proc trim::force_pwl {vdd t_begin offsets t_hold t_edge {t_first ""}} {
    number "trim vdd"        $vdd
    number "trim begin time" $t_begin
    number "trim hold time"  $t_hold
    number "trim edge time"  $t_edge
    if {$t_first eq ""} {
        set t_first $t_edge
    }
    number "trim first edge time" $t_first
    if {$vdd <= 0} {
        error "trim: vdd must be positive, got $vdd"
    }
    if {$t_begin <= 0 || $t_edge <= 0 || $t_hold <= $t_edge
            || $t_first < $t_edge || $t_hold <= $t_first} {
        error "trim: need 0 < begin, 0 < edge <= first edge < hold,\
            got $t_begin, $t_edge, $t_first, $t_hold"
    }
    if {[llength $offsets] == 0} {
        error "trim: no FORCE offsets"
    }

    # Flat start
    set points [list 0 $vdd $t_begin $vdd]

    # One slot per offset
    set index 0
    foreach offset $offsets {
        number "trim FORCE offset" $offset
        if {$offset < 0 || $offset >= 1000.0 * $vdd} {
            error "trim: FORCE offset $offset mV outside 0 to $vdd V"
        }
        set level [expr {$vdd - $offset / 1000.0}]
        set slot  [expr {$t_begin + $index * $t_hold}]
        set edge  [expr {$index == 0 ? $t_first : $t_edge}]
        lappend points [expr {$slot + $edge}] $level [expr {$slot + $t_hold}] $level
        incr index
    }
    return $points
}

proc trim::sample_times {t_begin n t_hold t_guard} {
    number "trim begin time" $t_begin
    number "trim hold time"  $t_hold
    number "trim guard time" $t_guard
    if {![string is integer -strict $n] || $n < 1} {
        error "trim: bad step count \"$n\""
    }
    if {$t_begin <= 0 || $t_guard <= 0 || $t_guard >= $t_hold} {
        error "trim: need 0 < begin, 0 < guard < hold, got $t_begin, $t_guard, $t_hold"
    }

    set times {}
    for {set index 1} {$index <= $n} {incr index} {
        lappend times [expr {$t_begin + $index * $t_hold - $t_guard}]
    }
    return $times
}
