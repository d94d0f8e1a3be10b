# ----------------------------------------------------------------------------
# sweep.tcl  V_SW of the macro by a FORCE sweep in test mode
# ----------------------------------------------------------------------------

namespace eval sweep {
    # Expected law: V_SW(code) = top / (1 + (31 - code) * ratio) + offset.
    # top and ratio are the filter drop VDD - VFILT of the extracted
    # detector at tt, 14.7, 25.5 and 81.8 mV at codes 0, 16 and 31, and the
    # offset is its mean distance from V_SW there, read by a FORCE ramp of
    # 1 mV/ns (design notes, section 8). It only places the first step of
    # each sweep.
    variable law_top_mv    81.8
    variable law_ratio     0.147
    variable law_offset_mv 6.5
    variable filter_c     40e-12
    # The filter current at code 31, 81.8 mV over the base of about 350 ohm
    variable line_current 233e-6

    variable step_hold    4e-9
    variable step_edge    0.1e-9
    variable first_edge   3e-9
    variable guard        0.2e-9
    variable steps        40
    variable restarts     4
    # The lines resolve about a ps per mV, so the time step is held to 20 ps.
    # At 100 ps the fast corner's line slope read twice its true value.
    variable max_step     20e-12

    # Latch outputs read alongside SW, as name and node. Each node falls
    # when its latch decides that the variable edge came later.
    variable latch_nodes  {}
}

# Filter drop I*R alone
proc sweep::drop_mv {code} {
    variable law_top_mv
    variable law_ratio
    return [expr {$law_top_mv / (1.0 + (31 - $code) * $law_ratio)}]
}

proc sweep::expected_mv {code} {
    variable law_offset_mv
    return [expr {[drop_mv $code] + $law_offset_mv}]
}

# Five filter time constants at the expected resistance, and never less
# than 60 ns so that the bias and the latch have settled. The hold is a
# whole number of clock periods, so every FORCE step meets the decisions
# at the same phase whatever the code.
proc sweep::hold_time {code} {
    variable filter_c
    variable line_current
    set tau    [expr {[drop_mv $code] * 1e-3 / $line_current * $filter_c}]
    set period [macro::value $macro::clock_t]
    return [expr {ceil(max(5 * $tau, 60e-9) / $period) * $period}]
}

# ----------------------------------------------------------------------------
# One sweep: FORCE held at VDD, then stepped down
# ----------------------------------------------------------------------------

proc sweep::once {tag code temp start_mv step_mv count} {
    variable step_hold
    variable step_edge
    variable first_edge
    variable guard
    variable max_step
    variable latch_nodes
    set vdd $macro::vdd

    set hold    [hold_time $code]
    set stop_mv [expr {$start_mv + ($count - 1) * $step_mv}]
    set offsets [trim::force_steps $vdd $start_mv $stop_mv $step_mv]
    set pwl     [trim::force_pwl $vdd $hold $offsets $step_hold $step_edge $first_edge]
    set times   [trim::sample_times $hold [llength $offsets] $step_hold $guard]
    set t_stop  [expr {$hold + [llength $offsets] * $step_hold}]

    # Reads
    set control "meas tran sw_hold find v(sw) at=[expr {$hold - $guard}]\n"
    append control "meas tran vfilt_drop find v(xmac.xdet.vfilt) at=[expr {$hold - $guard}]\n"
    # SW is read as a tester's sticky capture: high if it was high at any
    # time in the step. A dump in test mode lifts the rail, so SW can fall
    # again before the step ends.
    set index 0
    foreach time $times {
        set from [expr {$time + $guard - $step_hold + ($index == 0 ? $first_edge : $step_edge)}]
        append control "meas tran sw$index max v(sw) from=$from to=$time\n"
        foreach {name node} $latch_nodes {
            append control "meas tran ${name}$index min v($node) from=$from to=$time\n"
        }
        incr index
    }
    append control "meas tran vdd_hold find v(vdd) at=[expr {$hold - $guard}]\n"

    set saves {}
    foreach {name node} $latch_nodes {
        lappend saves "v($node)"
    }
    set circuit [macro::supply ""]\n[macro::pins $code 1 [join $pwl]]
    set deck [macro::deck "andecap FORCE sweep, code $code" $temp $circuit \
        $t_stop $max_step [concat {v(sw) v(vdd) v(xmac.xdet.vfilt)} $saves] $control]
    set results [ngspice::run [file join $macro::dir $tag] sweep $deck]

    set levels {}
    set latches [dict create]
    for {set index 0} {$index < [llength $offsets]} {incr index} {
        lappend levels [result $results sw$index]
        foreach {name node} $latch_nodes {
            dict lappend latches $name [expr {$vdd - [result $results $name$index]}]
        }
    }
    set sw_hold [result $results sw_hold]
    set drop_mv [expr {1000.0 * ([result $results vdd_hold] - [result $results vfilt_drop])}]
    return [dict create offsets $offsets levels $levels sw_hold $sw_hold \
        vfilt_drop_mv $drop_mv latches $latches]
}

proc sweep::result {results name} {
    if {![dict exists $results $name]} {
        error "sweep: ngspice printed no $name"
    }
    return [dict get $results $name]
}

# ----------------------------------------------------------------------------
# Threshold at one code
# ----------------------------------------------------------------------------

# The sweep starts 10 mV short of the expected threshold. SW must read low
# after the hold. A sweep that begins past the threshold restarts twenty
# steps nearer VDD (10 mV for 0.5 mV steps), and one that ends below it
# continues from its end.
proc sweep::threshold {tag code temp {step_mv 0.5} {start_mv ""} {count ""}} {
    variable steps
    variable restarts
    if {$count eq ""} {
        set count $steps
    }
    set level [expr {$macro::vdd / 2.0}]
    if {$start_mv eq ""} {
        set start_mv [expr {max(0.0, round(2 * ([expected_mv $code] - 10.0)) / 2.0)}]
    }

    for {set attempt 0} {$attempt <= $restarts} {incr attempt} {
        set record [once $tag-$attempt $code $temp $start_mv $step_mv $count]
        if {[dict get $record sw_hold] > $level} {
            return -code error -errorcode {SWEEP HIGH_AT_VDD} \
                "sweep: SW high with FORCE at VDD, code $code"
        }
        set offsets [dict get $record offsets]
        set levels  [dict get $record levels]
        if {[lindex $levels 0] > $level} {
            if {$start_mv <= 0} {
                error "sweep: SW high at the first step from VDD, code $code"
            }
            set start_mv [expr {max(0.0, $start_mv - 20 * $step_mv)}]
            continue
        }
        # A dump in test mode moves the rail, so SW may fall again later in
        # the sweep. Only the first assertion counts.
        if {[tcl::mathfunc::max {*}$levels] <= $level} {
            set start_mv [lindex $offsets end]
            continue
        }
        dict set record vsw_mv [threshold::vsw $offsets $levels $level]
        return $record
    }
    error "sweep: no threshold at code $code after $restarts restarts"
}

# Trim probe: V_SW at one code. SW already high with FORCE at VDD means a
# threshold at or below zero, which the tester reads as 0 mV so that the
# search moves up the codes.
proc sweep::probe {temp code} {
    try {
        set record [threshold code$code $code $temp]
    } trap {SWEEP HIGH_AT_VDD} {} {
        puts "probe code $code: SW high with FORCE at VDD, read as 0 mV"
        return 0.0
    }
    return [dict get $record vsw_mv]
}
