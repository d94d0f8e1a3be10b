# ----------------------------------------------------------------------------
# model.tcl  Real-number model against the transistor ring
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] .. tcl andecap.tcl]
source [file join [file dirname [file normalize [info script]]] .. tcl model.tcl]
source [file join [file dirname [file normalize [info script]]] .. tcl blocks.tcl]

# Window after the step for both rings. The extremes fall in the first
# ring periods.
set window 80e-9

macro::main {
    lassign [blocks::trimmed] code blocks
    set parameters [dict get $blocks ring]

    # Transistor rings
    set passive [phases::passive $window]
    set t_passive $phases::t_passive
    set pp_passive [ring::peak_to_peak [dict get $passive time] [dict get $passive v(vdd)] \
        $t_passive [expr {$t_passive + $window}]]
    set transistor {}
    set steps {}
    for {set phase 0} {$phase < $phases::count} {incr phase} {
        set wave   [phases::active $code $phase $window]
        set t_step [dict get $wave t_step]
        set pp [ring::peak_to_peak [dict get $wave time] [dict get $wave v(vdd)] \
            $t_step [expr {$t_step + $window}]]
        lappend transistor [ring::suppression_db $pp_passive $pp]
        lappend steps $t_step
    }

    # Model rings at the same step times
    set dir [file join $macro::dir model]
    lassign [model::rings [model::compile $dir] $dir ring $parameters $steps $window] \
        pp_model_passive modelled
    set phase 0
    foreach db $transistor model_db $modelled {
        puts [format "phase %d: transistors %.2f dB, model %.2f dB" $phase $db $model_db]
        incr phase
    }

    # Worst transistor phase
    set worst [lsearch -exact -real $transistor [ring::worst $transistor]]
    set transistor_db [lindex $transistor $worst]
    set model_db      [lindex $modelled $worst]
    puts "worst transistor phase: $worst"
    macro::figure suppression_error_db [model::error_db $model_db $transistor_db]
    macro::figure transistor_db $transistor_db
    macro::figure model_db $model_db
    macro::figure model_worst_db [ring::worst $modelled]
    macro::figure pp_passive_mv [expr {1000 * $pp_passive}] %.2f
    macro::figure pp_model_passive_mv [expr {1000 * $pp_model_passive}] %.2f
    macro::figure code $code %d
}
