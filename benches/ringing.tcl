# ----------------------------------------------------------------------------
# ringing.tcl  Ringing after a 30 mA load step, trimmed macro
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] .. tcl andecap.tcl]

# Windows after the step. The rail's extremes fall in the first ring
# periods, so only the first phase runs the whole window, which also holds
# the late toggles; the other phases run the short one.
set window     400e-9
set short      80e-9
set late_from  300e-9
set decision   1e-9

# Droop at which the latency is timed
set droop_mv   40.0

# Crossing of the droop level to the link at half its first peak, and the
# recovery to the link back under half, or empty strings
proc latency {times rail link t_step length} {
    global droop_mv
    set t_end [expr {$t_step + $length}]
    set level [expr {[ring::interpolate $times $rail $t_step] - $droop_mv / 1000.0}]
    set result [dict create set "" release ""]
    set t_cross [ring::first_crossing $times $rail $t_step $t_end $level fall]
    if {$t_cross eq ""} {
        return $result
    }
    set peak [tcl::mathfunc::max {*}[ring::window $times $link $t_cross [expr {$t_cross + 6e-9}]]]
    if {$peak <= 0} {
        return $result
    }
    set t_on [ring::first_crossing $times $link $t_cross $t_end [expr {$peak / 2}]]
    if {$t_on ne ""} {
        dict set result set [expr {$t_on - $t_cross}]
    }
    set t_back [ring::first_crossing $times $rail $t_cross $t_end $level]
    if {$t_on ne "" && $t_back ne ""} {
        set t_off [ring::first_crossing $times $link [expr {max($t_on, $t_back)}] $t_end \
            [expr {$peak / 2}] fall]
        if {$t_off ne ""} {
            dict set result release [expr {$t_off - $t_back}]
        }
    }
    return $result
}

# "tclsh ringing.tcl revision" rings the detector's next revision
macro::arguments $argv ringing.tcl

macro::main {
    set trimmed [sweep::trimmed]
    set code    [dict get $trimmed code]
    puts "trimmed at 27 C: code $code, [dict get $trimmed vsw_mv] mV"

    # Passive reference
    set wave [phases::passive $window]
    set t_passive $phases::t_passive
    set passive_times  [dict get $wave time]
    set passive_values [dict get $wave v(vdd)]
    set pp_passive [ring::peak_to_peak $passive_times $passive_values \
        $t_passive [expr {$t_passive + $window}]]
    puts [format "passive: %.2f mV" [expr {1000 * $pp_passive}]]

    # Active rings stepped at even phases of one clock period. The first
    # starts from the code's level at 27 C and settles at the corner's own
    # temperature, whose level before the step the others start from.
    set level  [expr {$macro::vdd / 2.0}]
    set results {}
    for {set phase 0} {$phase < $phases::count} {incr phase} {
        set length [expr {$phase == 0 ? $window : $short}]
        set wave   [phases::active $code $phase $length]
        set t_step [dict get $wave t_step]
        set times  [dict get $wave time]
        set rail   [dict get $wave v(vdd)]
        set sw     [dict get $wave v(sw)]
        set t_end  [expr {$t_step + $length}]

        set pp [ring::peak_to_peak $times $rail $t_step $t_end]
        if {$phase == 0} {
            set late [ring::toggles $times $sw [expr {$t_step + $late_from}] $t_end $level]
            set early [ring::peak_to_peak $times $rail $t_step [expr {$t_step + $short}]]
            puts [format "phase 0: %.2f mV over %.0f ns, %.2f mV over the first %.0f ns, %d late toggles" \
                [expr {1000 * $pp}] [expr {1e9 * $window}] [expr {1000 * $early}] [expr {1e9 * $short}] $late]
            set rest_mv [expr {1000 * ([ring::interpolate $times $rail $t_step]
                - [ring::interpolate $times [dict get $wave vfilt] $t_step])}]
            sweep::resume $code "" $rest_mv
        }
        set timing [latency $times $rail [dict get $wave link] $t_step $length]

        # Rail step across the first decision, against the passive ring at
        # the same time after the step
        set first [ring::first_crossing $times $sw $t_step $t_end $level]
        if {$first eq ""} {
            set step_mv 0.0
        } else {
            set shift [expr {$t_passive - $t_step}]
            set gap {}
            foreach time [list $first [expr {$first + $decision}]] {
                lappend gap [expr {[ring::interpolate $times $rail $time]
                    - [ring::interpolate $passive_times $passive_values [expr {$time + $shift}]]}]
            }
            set step_mv [expr {1000 * ([lindex $gap 1] - [lindex $gap 0])}]
        }
        set db [ring::suppression_db $pp_passive $pp]
        set shown {}
        foreach edge {set release} {
            set value [dict get $timing $edge]
            lappend shown [expr {$value eq "" ? "none" : [format "%.2f ns" [expr {1e9 * $value}]]}]
        }
        puts [format "phase %d: %.2f mV, %.2f dB, first SW %.2f ns after step, rail step %.1f mV, latency set %s, release %s" \
            $phase [expr {1000 * $pp}] $db \
            [expr {$first eq "" ? -1 : 1e9 * ($first - $t_step)}] $step_mv {*}$shown]
        lappend results [list $db $pp $step_mv $timing]
    }

    # Worst phase
    set worst [lindex [lsort -real -index 0 $results] 0]
    macro::figure suppression_db [ring::worst [lmap result $results {lindex $result 0}]]
    macro::figure late_toggles $late %d
    macro::figure code $code %d
    macro::figure pp_passive_mv [expr {1000 * $pp_passive}] %.2f
    macro::figure pp_active_mv [expr {1000 * [lindex $worst 1]}] %.2f
    macro::figure step_mv [lindex $worst 2] %.2f
    foreach edge {set release} {
        set value [dict get [lindex $worst 3] $edge]
        if {$value eq ""} {
            puts "worst phase: no $edge latency, the link did not act"
        } else {
            macro::figure latency_${edge}_ns [expr {1e9 * $value}] %.3f
        }
    }
}
