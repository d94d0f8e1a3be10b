# ----------------------------------------------------------------------------
# phases.tcl  Trimmed macro rings on the bench network
# ----------------------------------------------------------------------------

namespace eval phases {
    # Step phases over one clock period
    variable count     8
    variable t_passive 10e-9
}

# One ring on the bench network, returning its waveform
proc phases::run {tag circuit t_step length title vectors {lets ""} {saves ""}} {
    set t_stop [expr {$t_step + $length}]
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

# The passive 200 pF ring, stepped at t_passive
proc phases::passive {length} {
    variable t_passive
    return [run passive "[macro::supply $t_passive]\n[macro::passive]" \
        $t_passive $length "passive 200 pF ring" {v(vdd)}]
}

# The trimmed macro stepped at one phase of the clock period, from the
# code's settled level. Returns the waveform with its step time.
proc phases::active {code phase length} {
    variable count
    set period [macro::value $macro::clock_t]
    set vfilt  [macro::detector_node vfilt]
    lassign [sweep::settle $code ""] start_mv settle
    set t_step [expr {$settle + $phase * $period / $count}]
    set circuit "[macro::supply $t_step]\n[macro::pins $code 0 {} $start_mv]"
    set wave [run phase$phase $circuit $t_step $length "active ring, phase $phase" \
        [list v(vdd) v(sw) link v($vfilt)] "let link = [macro::link_current]" [macro::link_saves]]
    dict set wave t_step $t_step
    dict set wave vfilt  [dict get $wave v($vfilt)]
    return $wave
}
