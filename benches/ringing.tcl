# ----------------------------------------------------------------------------
# ringing.tcl  Ringing after a 30 mA load step, trimmed macro
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] .. tcl andecap.tcl]

# Windows after the step
set window     400e-9
set late_from  300e-9
set decision   1e-9

# Step phases over one clock period, and the droop at which the latency
# is timed
set phases     8
set droop_mv   40.0

# One ring on the bench network, returning its waveform
proc ring_run {tag circuit t_step title vectors {lets ""} {saves ""}} {
    global window
    set t_stop [expr {$t_step + $window}]
    set data   [file join $macro::dir $tag wave.txt]
    set control ""
    if {$lets ne ""} {
        append control $lets \n
    }
    append control "wrdata $data [join $vectors]"
    set deck [macro::deck $title "" $circuit $t_stop $sweep::max_step [concat $vectors $saves] $control]
    ngspice::run [file join $macro::dir $tag] ring $deck
    return [ngspice::read_wrdata $data [expr {[llength $vectors] + 1}]]
}

# Crossing of the droop level to the link at half its first peak, and the
# recovery to the link back under half, or empty strings
proc latency {times rail link t_step} {
    global droop_mv window
    set t_end [expr {$t_step + $window}]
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

macro::main {
    set trimmed [trim::search {sweep::probe 27} 40.0]
    set code    [dict get $trimmed code]
    puts "trimmed at 27 C: code $code, [dict get $trimmed vsw_mv] mV"

    # Passive reference
    set t_passive 10e-9
    set wave [ring_run passive "[macro::supply $t_passive]\n[macro::passive]" \
        $t_passive "passive 200 pF ring" {v(vdd)}]
    set passive_times  [dict get $wave time]
    set passive_values [dict get $wave v(vdd)]
    set pp_passive [ring::peak_to_peak $passive_times $passive_values \
        $t_passive [expr {$t_passive + $window}]]
    puts [format "passive: %.2f mV" [expr {1000 * $pp_passive}]]

    # Active rings after the filter has settled, stepped at even phases of
    # one clock period
    set settle [sweep::hold_time $code]
    set level  [expr {$macro::vdd / 2.0}]
    set period [macro::value $macro::clock_t]
    set results {}
    for {set phase 0} {$phase < $phases} {incr phase} {
        set t_step  [expr {$settle + $phase * $period / $phases}]
        set circuit "[macro::supply $t_step]\n[macro::pins $code 0 {}]"
        set wave [ring_run phase$phase $circuit $t_step "active ring, phase $phase" \
            {v(vdd) v(sw) link} "let link = [macro::link_current]" [macro::link_saves]]
        set times  [dict get $wave time]
        set rail   [dict get $wave v(vdd)]
        set sw     [dict get $wave v(sw)]

        set pp [ring::peak_to_peak $times $rail $t_step [expr {$t_step + $window}]]
        set late [ring::toggles $times $sw [expr {$t_step + $late_from}] \
            [expr {$t_step + $window}] $level]
        set timing [latency $times $rail [dict get $wave link] $t_step]

        # Rail step across the first decision, against the passive ring at
        # the same time after the step
        set first [ring::first_crossing $times $sw $t_step [expr {$t_step + $window}] $level]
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
        puts [format "phase %d: %.2f mV, %.2f dB, %d late toggles, first SW %.2f ns after step, rail step %.1f mV, latency set %s, release %s" \
            $phase [expr {1000 * $pp}] $db $late \
            [expr {$first eq "" ? -1 : 1e9 * ($first - $t_step)}] $step_mv {*}$shown]
        lappend results [list $db $pp $late $step_mv $timing]
    }

    # Worst phase
    set worst [lindex [lsort -real -index 0 $results] 0]
    set late_max 0
    foreach result $results {
        set late_max [expr {max($late_max, [lindex $result 2])}]
    }
    macro::figure suppression_db [ring::worst [lmap result $results {lindex $result 0}]]
    macro::figure late_toggles $late_max %d
    macro::figure code $code %d
    macro::figure pp_passive_mv [expr {1000 * $pp_passive}] %.2f
    macro::figure pp_active_mv [expr {1000 * [lindex $worst 1]}] %.2f
    macro::figure step_mv [lindex $worst 3] %.2f
    foreach edge {set release} {
        set value [dict get [lindex $worst 4] $edge]
        if {$value eq ""} {
            puts "worst phase: no $edge latency, the link did not act"
        } else {
            macro::figure latency_${edge}_ns [expr {1e9 * $value}] %.3f
        }
    }
}
