# ----------------------------------------------------------------------------
# second_step.tcl  Second load step during the refill, outside CI
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] .. tcl andecap.tcl]

# Spacings of the second 30 mA step after the first, and the window after
# the second step over which both rings are read
set spacings {15e-9 30e-9 45e-9 60e-9}
set window   80e-9

# "tclsh second_step.tcl revision" steps the detector's next revision
macro::arguments $argv second_step.tcl

macro::main {
    set trimmed [sweep::trimmed]
    set code    [dict get $trimmed code]
    puts "trimmed at 27 C: code $code, [dict get $trimmed vsw_mv] mV"
    lassign [sweep::settle $code ""] start_mv settle

    set worst ""
    foreach spacing $spacings {
        set tag [format "%.0f" [expr {1e9 * $spacing}]]

        # Passive 200 pF under the same two steps
        set t_first  $phases::t_passive
        set t_second [expr {$t_first + $spacing}]
        set circuit "[macro::supply [list $t_first $t_second]]\n[macro::passive]"
        set wave [phases::run passive$tag $circuit $t_first [expr {$spacing + $window}] \
            "passive 200 pF, second step after $tag ns" {v(vdd)}]
        set pp_passive [ring::peak_to_peak [dict get $wave time] [dict get $wave v(vdd)] \
            $t_second [expr {$t_second + $window}]]

        # Trimmed macro, first step at the start of a clock period
        set t_first  $settle
        set t_second [expr {$t_first + $spacing}]
        set circuit "[macro::supply [list $t_first $t_second]]\n[macro::pins $code 0 {} $start_mv]"
        set wave [phases::run active$tag $circuit $t_first [expr {$spacing + $window}] \
            "active ring, second step after $tag ns" {v(vdd) v(sw)}]
        set times [dict get $wave time]
        set rail  [dict get $wave v(vdd)]
        set pp_first  [ring::peak_to_peak $times $rail $t_first $t_second]
        set pp_second [ring::peak_to_peak $times $rail $t_second [expr {$t_second + $window}]]

        set db [ring::suppression_db $pp_passive $pp_second]
        puts [format "second step after %s ns: passive %.2f mV, active %.2f mV, %.2f dB (first ring %.2f mV)" \
            $tag [expr {1000 * $pp_passive}] [expr {1000 * $pp_second}] $db [expr {1000 * $pp_first}]]
        if {$worst eq "" || $db < $worst} {
            set worst $db
        }
    }
    macro::figure second_step_db $worst %.2f
}
