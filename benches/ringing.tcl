# ----------------------------------------------------------------------------
# ringing.tcl  Ringing after a 30 mA load step, trimmed macro
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] .. tcl andecap.tcl]

# Windows after the step
set window     400e-9
set late_from  300e-9
set decision   1e-9

# One ring on the bench network, returning its waveform
proc ring_run {tag circuit t_step title vectors} {
    global window
    set t_stop [expr {$t_step + $window}]
    set data   [file join $macro::dir $tag wave.txt]
    set deck   [macro::deck $title "" $circuit $t_stop 0.1n $vectors \
        "wrdata $data [join $vectors]"]
    ngspice::run [file join $macro::dir $tag] ring $deck
    return [ngspice::read_wrdata $data [expr {[llength $vectors] + 1}]]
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

    # Active rings after the filter has settled. Decisions come every 1 ns,
    # so the four steps cover four phases of that grid, and each latch leads
    # twice.
    set settle [expr {ceil([sweep::hold_time $code] / 2e-9) * 2e-9}]
    set level  [expr {$macro::vdd / 2.0}]
    set results {}
    foreach phase {0 1 2 3} delay {0 1.25e-9 0.5e-9 1.75e-9} {
        set t_step [expr {$settle + $delay}]
        set circuit "[macro::supply $t_step]\n[macro::pins $code 0 {}]"
        set wave [ring_run phase$phase $circuit $t_step "active ring, phase $phase" {v(vdd) v(sw)}]
        set times  [dict get $wave time]
        set rail   [dict get $wave v(vdd)]
        set sw     [dict get $wave v(sw)]

        set pp [ring::peak_to_peak $times $rail $t_step [expr {$t_step + $window}]]
        set late [ring::toggles $times $sw [expr {$t_step + $late_from}] \
            [expr {$t_step + $window}] $level]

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
        puts [format "phase %d: %.2f mV, %.2f dB, %d late toggles, first SW %.2f ns after step, rail step %.1f mV" \
            $phase [expr {1000 * $pp}] $db $late \
            [expr {$first eq "" ? -1 : 1e9 * ($first - $t_step)}] $step_mv]
        lappend results [list $db $pp $late $step_mv]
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
}
