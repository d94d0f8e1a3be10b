# ----------------------------------------------------------------------------
# force_check.tcl  Trim read through FORCE against a droop in operation
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] .. tcl andecap.tcl]

set edge     2e-9
set window   30e-9
set searches 7

# Regulator stepped down by depth_mv after the filter hold. Returns whether
# SW set, and the largest droop of VDD against VFILT's own level before SW
# set (or in the whole window when it never did).
proc droop_run {tag code depth_mv} {
    global edge window
    lassign [sweep::settle $code ""] start_mv t0
    set t1   [expr {$t0 + $edge}]
    set tend [expr {$t0 + $window}]
    set low  [expr {$macro::vdd - $depth_mv / 1000.0}]
    set circuit "[macro::supply {} {} [list 0 $macro::vdd $t0 $macro::vdd $t1 $low]]\n[macro::pins $code 0 {} $start_mv]"
    set half [expr {$macro::vdd / 2}]
    set control "let droop = v(xmac.xdet.vfilt) - v(vdd)\n"
    append control "meas tran rest find droop at=$t0\n"
    append control "meas tran sw_top max v(sw) from=$t0 to=$tend\n"
    append control "let sw_late = (v(sw) gt $half) * (time gt $t0) * (2 * $tend - time)\n"
    append control "let t_set = 2 * $tend - vecmax(sw_late)\n"
    append control "let t_set = (t_set + $tend - abs(t_set - $tend)) / 2\n"
    append control "meas tran peak max droop from=$t0 to=\$&t_set\n"
    append control "let relative = (peak - rest) * 1e3\n"
    append control "echo \"relative_mv = \$&relative\""
    set deck [macro::deck "andecap droop in operation, $depth_mv mV" "" $circuit $tend \
        $sweep::max_step {v(sw) v(vdd) v(xmac.xdet.vfilt)} $control]
    set results [ngspice::run [file join $macro::dir $tag] droop $deck]
    set tripped [expr {[dict get $results sw_top] > $half}]
    return [list $tripped [dict get $results relative_mv]]
}

macro::main {
    set trimmed [sweep::trimmed]
    set code    [dict get $trimmed code]
    set force   [dict get $trimmed vsw_mv]
    puts "trimmed at 27 C: code $code, $force mV through FORCE"

    # Bisection on the regulator step
    set low  [expr {0.25 * $force}]
    set high [expr {3.0 * $force}]
    lassign [droop_run low $code $low] tripped below
    if {$tripped} {
        error "SW set for a $low mV step"
    }
    lassign [droop_run high $code $high] tripped trip
    if {!$tripped} {
        error "SW never set for a $high mV step"
    }
    for {set index 0} {$index < $searches} {incr index} {
        set middle [expr {($low + $high) / 2}]
        lassign [droop_run step$index $code $middle] tripped droop
        puts [format "step %.2f mV: droop %.2f mV, %s" $middle $droop [expr {$tripped ? "set" : "quiet"}]]
        if {$tripped} {
            set high $middle
            set trip $droop
        } else {
            set low $middle
            set below $droop
        }
    }
    macro::figure vsw_force_mv $force
    macro::figure droop_quiet_mv $below
    macro::figure droop_set_mv $trip
    macro::figure force_error_mv [expr {$force - ($below + $trip) / 2}]
}
