# ----------------------------------------------------------------------------
# resonance.tcl  Model suppression from 10 to 300 MHz and against V_SW
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] .. tcl andecap.tcl]
source [file join [file dirname [file normalize [info script]]] .. tcl model.tcl]
source [file join [file dirname [file normalize [info script]]] .. tcl blocks.tcl]

# Resonance frequencies, set by the package inductance at the bench's Q.
# Each ring runs for five periods of its resonance and at least 80 ns.
set frequencies_mhz {10 15 20 30 40 50 65 80 100 130 160 200 250 300}
set periods   5
set least     80e-9
set threshold_mhz 65
set threshold_span_mv {25 60}

# Worst suppression over the step phases of one clock period, for one
# set of parameters: {suppression_db pp_passive pp_active}
proc worst_ring {binary dir tag parameters length} {
    set period [dict get $parameters period]
    set t_first 40e-9
    set steps {}
    for {set phase 0} {$phase < $phases::count} {incr phase} {
        lappend steps [expr {$t_first + $phase * $period / $phases::count}]
    }
    lassign [model::rings $binary $dir $tag $parameters $steps $length] pp_passive suppressions pps
    set worst [lsearch -exact -real $suppressions [ring::worst $suppressions]]
    return [list [lindex $suppressions $worst] $pp_passive [lindex $pps $worst]]
}

macro::main {
    lassign [blocks::trimmed] code blocks
    set base [dict get $blocks ring]
    set law  [dict get $blocks law]

    set dir    [file join $macro::dir model]
    set binary [model::compile $dir]
    set pi     [expr {acos(-1)}]
    set c_tank [expr {[dict get $base c_other] + 2 * [dict get $base c_half]}]
    set f_bench [expr {1 / (2 * $pi * sqrt([dict get $base l_package] * $c_tank))}]
    set q [expr {2 * $pi * $f_bench * [dict get $base l_package] / [dict get $base r_package]}]
    puts [format "bench network: %.1f MHz, Q %.2f" [expr {$f_bench / 1e6}] $q]

    set csv [open [file join $macro::dir resonance.csv] w]
    puts $csv "corner,sweep,f_mhz,vsw_mv,code,pp_passive_mv,pp_active_mv,suppression_db"

    # Frequency sweep at the trimmed code
    foreach f_mhz $frequencies_mhz {
        set f [expr {$f_mhz * 1e6}]
        set l [expr {1 / (pow(2 * $pi * $f, 2) * $c_tank)}]
        set network [dict replace $base l_package $l r_package [expr {2 * $pi * $f * $l / $q}]]
        set length [expr {max($least, $periods / $f)}]
        lassign [worst_ring $binary $dir f$f_mhz $network $length] db pp_passive pp
        puts [format "resonance %3d MHz: passive %.2f mV, active %.2f mV, %.2f dB" \
            $f_mhz [expr {1000 * $pp_passive}] [expr {1000 * $pp}] $db]
        puts $csv [format "%s,frequency,%g,%.2f,%d,%.3f,%.3f,%.3f" $macro::corner $f_mhz \
            [expr {1000 * [dict get $base v_sw]}] $code [expr {1000 * $pp_passive}] [expr {1000 * $pp}] $db]
    }

    # Threshold sweep at 65 MHz over the codes whose V_SW falls in the span
    set f [expr {$threshold_mhz * 1e6}]
    set l [expr {1 / (pow(2 * $pi * $f, 2) * $c_tank)}]
    set network [dict replace $base l_package $l r_package [expr {2 * $pi * $f * $l / $q}]]
    lassign $threshold_span_mv low_mv high_mv
    for {set other 0} {$other < 32} {incr other} {
        lassign [model::threshold_at $law $other] v_sw v_hyst
        if {1000 * $v_sw < $low_mv || 1000 * $v_sw > $high_mv} {
            continue
        }
        set tau [expr {[dict get $law c_filter] * [dict get $law r $other]}]
        set parameters [dict replace $network v_sw $v_sw v_hyst $v_hyst tau_filter $tau]
        lassign [worst_ring $binary $dir code$other $parameters $least] db pp_passive pp
        puts [format "threshold code %2d: V_SW %.2f mV, hysteresis %.2f mV, %.2f dB" \
            $other [expr {1000 * $v_sw}] [expr {1000 * $v_hyst}] $db]
        puts $csv [format "%s,threshold,%g,%.2f,%d,%.3f,%.3f,%.3f" $macro::corner $threshold_mhz \
            [expr {1000 * $v_sw}] $other [expr {1000 * $pp_passive}] [expr {1000 * $pp}] $db]
    }
    close $csv
    macro::figure code $code %d
}
