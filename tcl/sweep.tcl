# ----------------------------------------------------------------------------
# sweep.tcl  V_SW of the macro by a FORCE sweep in test mode
# ----------------------------------------------------------------------------

namespace eval sweep {
    namespace import ::check::number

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

    # Settling after a code change. The residue of a change dV after t is
    # dV exp(-t / RC); RC is the law's times tau_margin, which covers the
    # bank at slow. A start level that is only a guess counts as unknown_mv
    # away, and a new code as shape_mv more than the law's scaled change.
    # settle_min covers the start from the operating point, found with the
    # clock still: the rail rings through the package for some 25 ns.
    variable residue_mv   0.1
    variable tau_margin   1.5
    variable unknown_mv   10.0
    variable shape_mv     1.0
    variable settle_min   30e-9

    # FORCE steps of two clock periods with 0.1 ns edges. The first level
    # is reached by a 2.1 ns ramp and its slot is longer by 2 ns, so every
    # later step keeps its phase to the clock whatever the code.
    variable step_hold    4e-9
    variable step_edge    0.1e-9
    variable first_edge   2.1e-9
    variable guard        0.2e-9
    variable steps        40
    variable restarts     4
    # The lines resolve about a ps per mV, so the time step is held to 20 ps.
    # At 100 ps the fast corner's line slope read twice its true value.
    variable max_step     20e-12

    # During the code search a sweep reads only window_mv either side of
    # the target, which is enough to tell above from below.
    variable window_mv    3.0

    # Latch outputs read alongside SW, as name and node. Each node falls
    # when its latch decides that the variable edge came later. A sweep that
    # reads them runs to its end; one that does not stops at SW's rise.
    variable latch_nodes  {}

    # The level VDD - VFILT that the last deck left ({code temp mV}), and
    # each code's running level read at the end of its hold
    variable left    {}
    variable running [dict create]
    # Bounds that the search probe read, by code
    variable bounds  [dict create]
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

# Where VFILT starts for a deck at code and temp, and how long FORCE is
# held at VDD before the first step: {level_mv hold}. The start is the
# level that the last deck left, or else the law's running level. After a
# change of temperature the new level is taken as unknown. The hold is a
# whole number of clock periods, so every FORCE step meets the decisions
# at the same phase whatever the code.
proc sweep::settle {code temp} {
    variable left
    variable residue_mv
    variable tau_margin
    variable unknown_mv
    variable shape_mv
    variable settle_min
    variable filter_c
    variable line_current

    if {[llength $left] == 3} {
        lassign $left last_code last_temp level
        if {$last_temp ne $temp} {
            set change $unknown_mv
        } elseif {$last_code == $code} {
            set change 0.0
        } else {
            # The law scaled to the level read at the last code
            set scale  [expr {$level / [drop_mv $last_code]}]
            set change [expr {abs([drop_mv $code] * $scale - $level) + $shape_mv}]
        }
    } else {
        set level  [drop_mv $code]
        set change $unknown_mv
    }
    set tau  [expr {$tau_margin * [drop_mv $code] * 1e-3 / $line_current * $filter_c}]
    set time [expr {$tau * log(max($change, $residue_mv) / $residue_mv)}]
    set period [macro::value $macro::clock_t]
    set hold [expr {ceil(max($time, $settle_min) / $period - 1e-9) * $period}]
    return [list $level $hold]
}

# The next deck starts where the code's last read left VFILT, as a macro
# run on at that code would, or at level_mv read at temp.
proc sweep::resume {code temp {level_mv ""}} {
    variable running
    variable left
    if {$level_mv eq ""} {
        if {![dict exists $running $code]} {
            error "sweep: code $code has not been read"
        }
        set level_mv [dict get $running $code]
    }
    number "sweep level" $level_mv
    set left [list $code $temp $level_mv]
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
    variable left
    variable running
    set vdd $macro::vdd
    set half [expr {$vdd / 2.0}]

    lassign [settle $code $temp] level_mv hold
    set stop_mv [expr {$start_mv + ($count - 1) * $step_mv}]
    set offsets [trim::force_steps $vdd $start_mv $stop_mv $step_mv]
    set pwl     [trim::force_pwl $vdd $hold $offsets $step_hold $step_edge $first_edge]
    set windows [trim::read_windows $hold [llength $offsets] $step_hold $step_edge $guard $first_edge]
    set t_stop  [expr {[lindex $windows end 1] + $guard}]

    # SW is read as a tester's sticky capture: high if it was high at any
    # time in the step. Only its first rise counts, so without latch reads
    # the run stops there.
    set stops [expr {[llength $latch_nodes] == 0}]
    set setup ""
    if {$stops} {
        set setup "stop when time > $hold when v(sw) > $half"
    }

    # Reads
    set at [expr {$hold - $guard}]
    set control "meas tran sw_hold find v(sw) at=$at\n"
    append control "meas tran vfilt_drop find v(xmac.xdet.vfilt) at=$at\n"
    append control "meas tran vdd_hold find v(vdd) at=$at\n"
    append control "let last = length(time) - 1\n"
    append control "let left = v(vdd)\[last\] - v(xmac.xdet.vfilt)\[last\]\n"
    append control "echo \"left_drop = \$&left\"\n"
    set saves {v(sw) v(vdd) v(xmac.xdet.vfilt)}
    set columns {v(sw)}
    foreach {name node} $latch_nodes {
        lappend saves   "v($node)"
        lappend columns "v($node)"
    }
    set data [file join $macro::dir $tag wave.txt]
    append control "wrdata $data [join $columns]"

    set circuit [macro::supply ""]\n[macro::pins $code 1 [join $pwl] $level_mv]
    set deck [macro::deck "andecap FORCE sweep, code $code" $temp $circuit \
        $t_stop $max_step $saves $control $setup]
    set results [ngspice::run [file join $macro::dir $tag] sweep $deck 1800 $stops]
    set wave [ngspice::read_wrdata $data [expr {[llength $columns] + 1}]]
    set time [dict get $wave time]

    set levels [threshold::captures $time [dict get $wave v(sw)] $windows]
    set offsets [lrange $offsets 0 [llength $levels]-1]
    set latches [dict create]
    foreach {name node} $latch_nodes {
        set lows [threshold::captures $time [dict get $wave v($node)] $windows min]
        dict set latches $name [lmap low $lows {expr {$vdd - $low}}]
    }
    set sw_hold [result $results sw_hold]
    set drop_mv [expr {1000.0 * ([result $results vdd_hold] - [result $results vfilt_drop])}]
    dict set running $code $drop_mv
    set left [list $code $temp [expr {1000.0 * [result $results left_drop]}]]
    return [dict create offsets $offsets levels $levels sw_hold $sw_hold \
        vfilt_drop_mv $drop_mv latches $latches hold $hold]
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
# search moves up the codes. A bound that the search probe found at this
# code places the first step.
proc sweep::probe {temp code} {
    variable bounds
    set start ""
    if {[dict exists $bounds $code]} {
        lassign [dict get $bounds $code] side limit
        if {$side eq "above"} {
            set start [expr {$limit + 0.5}]
        } else {
            set start [expr {max(0.0, $limit - 10.0)}]
        }
    }
    try {
        set record [threshold code$code $code $temp 0.5 $start]
    } trap {SWEEP HIGH_AT_VDD} {} {
        puts "probe code $code: SW high with FORCE at VDD, read as 0 mV"
        return 0.0
    }
    return [dict get $record vsw_mv]
}

# Search probe: one sweep over the target's window, read as V_SW or as a
# bound {below X} or {above X} for trim::search.
proc sweep::bracket {temp target_mv code} {
    variable window_mv
    variable bounds
    set level [expr {$macro::vdd / 2.0}]
    set start [expr {$target_mv - $window_mv}]
    set count [expr {int(round(2 * $window_mv / 0.5)) + 1}]
    set record [once code$code-window $code $temp $start 0.5 $count]
    if {[dict get $record sw_hold] > $level} {
        puts "probe code $code: SW high with FORCE at VDD, read as 0 mV"
        return 0.0
    }
    set offsets [dict get $record offsets]
    set levels  [dict get $record levels]
    if {[lindex $levels 0] > $level} {
        dict set bounds $code [list below [lindex $offsets 0]]
    } elseif {[tcl::mathfunc::max {*}$levels] <= $level} {
        dict set bounds $code [list above [lindex $offsets end]]
    } else {
        return [threshold::vsw $offsets $levels $level]
    }
    return [dict get $bounds $code]
}

# The trim procedure at 27 C toward 40 mV. The next deck starts at the
# trimmed code's running level.
proc sweep::trimmed {} {
    set trimmed [trim::search {sweep::bracket 27 40.0} 40.0 5 {sweep::probe 27}]
    resume [dict get $trimmed code] 27
    return $trimmed
}
