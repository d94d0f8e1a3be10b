# ----------------------------------------------------------------------------
# model.tcl  Model parameters from block runs, and model rings
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] check.tcl]

namespace eval model {
    namespace import ::check::number
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # Parameters that the ring needs, in SI units
    variable network_names {v_reg r_package l_package c_other i_step t_edge c_half}
    variable active_names  {v_sw v_hyst tau_filter period delays
                            i_link v_knee actuation_set actuation_clear i_refill_1 i_refill_2}

    # The limiter leaves saturation at about 0.3 V across link and limiter,
    # below which the model lets its current fall linearly. A decision moves
    # at most half of a flip, which leaves more than 0.9 V.
    variable v_knee 0.3

    # Printed sample of the model's waveform
    variable t_print 20e-12
}

# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------

# One named result of a block run, a finite number
proc model::result {results name {label ""}} {
    if {![dict exists $results $name]} {
        error "model: [expr {$label eq "" ? "block run" : $label}] printed no $name"
    }
    return [number "model $name" [dict get $results $name]]
}

# Crossings of level in a waveform, rising and falling, interpolated
proc model::crossings {times values level t_from t_to} {
    number "model crossing level" $level
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "model: crossings need matching times and values, got\
            [llength $times] and [llength $values]"
    }
    set result {}
    set previous_time  ""
    set previous_value ""
    foreach time $times value $values {
        number "model crossing time"  $time
        number "model crossing value" $value
        if {$previous_time ne "" && $time > $t_from && $previous_time < $t_to
                && ($previous_value - $level) * ($value - $level) < 0} {
            set at [expr {$previous_time + ($level - $previous_value)
                * ($time - $previous_time) / ($value - $previous_value)}]
            if {$at >= $t_from && $at < $t_to} {
                lappend result $at
            }
        }
        set previous_time  $time
        set previous_value $value
    }
    return $result
}

# Clock edges that launch the lines: every crossing of half the rail by the
# doubled clock over one period, as offsets within the period
proc model::grid {times clkd level period t_from} {
    number "model clock period" $period
    if {$period <= 0} {
        error "model: clock period must be positive, got $period"
    }
    set edges [crossings $times $clkd $level $t_from [expr {$t_from + $period}]]
    if {[llength $edges] == 0} {
        error "model: the doubled clock never crosses [format %.3f $level] V"
    }
    if {[llength $edges] > 4} {
        error "model: [llength $edges] clock edges in one period, at most 4 expected"
    }
    return [lsort -real [lmap edge $edges {phase $edge $period}]]
}

# Time within the clock period, 0 for a time on a period's start however
# it rounds
proc model::phase {time period} {
    set phase [expr {$time - $period * floor($time / $period + 1e-9)}]
    if {abs($phase) < 1e-15} {
        return 0.0
    }
    if {$phase < 0} {
        return [expr {$phase + $period}]
    }
    return $phase
}

# Delay table over the clock period from droop steps at spread times:
# {phase delay} pairs sorted by phase, the phase being the step's time
# within the period
proc model::delay_table {steps delays period} {
    number "model clock period" $period
    if {$period <= 0} {
        error "model: clock period must be positive, got $period"
    }
    if {[llength $steps] == 0 || [llength $steps] != [llength $delays]} {
        error "model: a delay table needs matching steps and delays, got\
            [llength $steps] and [llength $delays]"
    }
    set table {}
    foreach step $steps delay $delays {
        number "model step time" $step
        number "model step delay" $delay
        if {$delay <= 0} {
            error "model: a step delay must be positive, got $delay"
        }
        lappend table [list [phase $step $period] $delay]
    }
    set table [lsort -real -index 0 $table]
    set previous ""
    foreach entry $table {
        if {$previous ne "" && abs([lindex $entry 0] - $previous) < 1e-13} {
            error "model: two steps at the same phase, [format %.3g $previous] s"
        }
        set previous [lindex $entry 0]
    }
    return $table
}

# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

# Checks a parameter set for the ring: every name present and finite, the
# sample instants given, and sizes positive where they must be
proc model::check_parameters {parameters passive} {
    variable network_names
    variable active_names
    set names $network_names
    if {!$passive} {
        lappend names {*}$active_names
    }
    foreach name $names {
        if {![dict exists $parameters $name]} {
            error "model: parameter $name missing"
        }
        number "model parameter $name" [dict get $parameters $name]
    }
    foreach name {l_package c_other c_half t_edge} {
        if {[dict get $parameters $name] <= 0} {
            error "model: parameter $name must be positive, got [dict get $parameters $name]"
        }
    }
    if {$passive} {
        return
    }
    foreach name {tau_filter period i_link c_half
            i_refill_1 i_refill_2 actuation_set actuation_clear} {
        if {[dict get $parameters $name] <= 0} {
            error "model: parameter $name must be positive, got [dict get $parameters $name]"
        }
    }
    set delays [dict get $parameters delays]
    if {![string is integer -strict $delays] || $delays < 1 || $delays > 16} {
        error "model: bad delay table size \"$delays\""
    }
    for {set index 0} {$index < $delays} {incr index} {
        foreach name [list delay_phase_$index delay_set_$index release_phase_$index delay_release_$index] {
            if {![dict exists $parameters $name]} {
                error "model: parameter $name missing"
            }
            if {[number "model parameter $name" [dict get $parameters $name]] < 0} {
                error "model: parameter $name must not be negative"
            }
        }
    }
}

# V_SW and hysteresis at a code from the filter's resistances: the drop
# I_CDL R(code) scaled from the trimmed code, plus the measured offset
proc model::threshold_at {law code} {
    foreach name {r_trim drop offset h_comparator} {
        if {![dict exists $law $name]} {
            error "model: threshold law lacks $name"
        }
    }
    if {![dict exists $law r $code] || ![dict exists $law r_hyst $code]} {
        error "model: threshold law has no resistance at code $code"
    }
    set current [expr {[dict get $law drop] / [dict get $law r_trim]}]
    set r       [dict get $law r $code]
    set r_hyst  [dict get $law r_hyst $code]
    set v_sw    [expr {$current * $r + [dict get $law offset]}]
    set v_hyst  [expr {$current * ($r - $r_hyst) + [dict get $law h_comparator]}]
    return [list $v_sw $v_hyst]
}

# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------

proc model::compile {dir} {
    variable root
    file mkdir $dir
    set binary [file join $dir andecap.vvp]
    if {[catch {exec iverilog -g2012 -o $binary [file join $root model andecap.sv] 2>@1} message]} {
        error "model: iverilog failed: $message"
    }
    return $binary
}

# One ring of the model. parameters holds every name of network_names and,
# unless passive, of active_names with the delay table's entries.
proc model::ring {binary dir tag parameters t_step length passive} {
    variable t_print
    check_parameters $parameters $passive
    set out [file join $dir $tag.txt]
    set arguments [list +passive=$passive +out=$out +t_step=$t_step \
        +t_stop=[expr {$t_step + $length}] +t_print=$t_print]
    dict for {name value} $parameters {
        lappend arguments +$name=$value
    }
    if {[catch {exec vvp -n $binary {*}$arguments 2>@1} message]} {
        error "model: ring $tag failed: $message"
    }
    return [read_ring $out]
}

proc model::read_ring {path} {
    if {![file isfile $path]} {
        error "model: no ring record $path"
    }
    set file [open $path]
    set lines [split [string trim [read $file]] \n]
    close $file
    if {[lindex $lines 0] ne "time vdd dump link" || [llength $lines] < 3} {
        error "model: ring record $path has no header or no data"
    }
    set record [dict create time {} vdd {} dump {} link {}]
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 4} {
            error "model: ring record $path line $row: [llength $fields] fields, expected 4"
        }
        foreach name {time vdd dump link} field $fields {
            number "model ring $name, line $row" $field
            dict lappend record $name $field
        }
    }
    return $record
}

# Passive ring and active rings stepped at each of step_times: returns
# {pp_passive {suppression_db ...} {pp_active ...}}
proc model::rings {binary dir tag parameters step_times length} {
    if {[llength $step_times] == 0} {
        error "model: no step times"
    }
    set t_first [lindex $step_times 0]
    set record [ring $binary $dir $tag-passive $parameters $t_first $length 1]
    set pp_passive [ring::peak_to_peak [dict get $record time] [dict get $record vdd] \
        $t_first [expr {$t_first + $length}]]
    set suppressions {}
    set pps {}
    set index 0
    foreach t_step $step_times {
        set record [ring $binary $dir $tag-$index $parameters $t_step $length 0]
        set pp [ring::peak_to_peak [dict get $record time] [dict get $record vdd] \
            $t_step [expr {$t_step + $length}]]
        lappend suppressions [ring::suppression_db $pp_passive $pp]
        lappend pps $pp
        incr index
    }
    return [list $pp_passive $suppressions $pps]
}

# Model against transistors on one suppression, in dB
proc model::error_db {model_db transistor_db} {
    number "model suppression" $model_db
    number "transistor suppression" $transistor_db
    return [expr {abs($model_db - $transistor_db)}]
}
