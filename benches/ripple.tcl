# ----------------------------------------------------------------------------
# ripple.tcl  SW under 15 mV of 65 MHz rail ripple
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] .. tcl andecap.tcl]

set frequency 65e6
set target_mv 15.0
set duration  300e-9

# Peak deviation of the rail from its mean over the last 100 ns
proc ripple_run {tag circuit t_stop vectors} {
    set from [expr {$t_stop - 100e-9}]
    set control "meas tran top max v(vdd) from=$from to=$t_stop\n"
    append control "meas tran bottom min v(vdd) from=$from to=$t_stop\n"
    append control "meas tran mean avg v(vdd) from=$from to=$t_stop\n"
    append control "wrdata [file join $macro::dir $tag wave.txt] [join $vectors]"
    set deck [macro::deck "ripple, $tag" "" $circuit $t_stop $sweep::max_step $vectors $control]
    set results [ngspice::run [file join $macro::dir $tag] ripple $deck]
    set peak [expr {max([dict get $results top] - [dict get $results mean],
                        [dict get $results mean] - [dict get $results bottom])}]
    return [list [expr {1000 * $peak}] [file join $macro::dir $tag wave.txt]]
}

# Macro on the bench network with the ripple from the end of the hold
proc active_circuit {code amplitude_mv settle start_mv} {
    global frequency
    return "[macro::supply {} [list ${amplitude_mv}m $frequency $settle]]\n[macro::pins $code 0 {} $start_mv]"
}

macro::main {
    set trimmed [sweep::trimmed]
    set code    [dict get $trimmed code]
    puts "trimmed at 27 C: code $code, [dict get $trimmed vsw_mv] mV"

    # Regulator amplitude for 15 mV at the rail, from the passive array
    set probe_mv 1.0
    set circuit "[macro::supply {} [list ${probe_mv}m $frequency 0]]\n[macro::passive]"
    set gain [expr {[lindex [ripple_run passive $circuit $duration {v(vdd)}] 0] / $probe_mv}]
    set amplitude_mv [expr {$target_mv / $gain}]
    puts [format "rail gain %.2f, regulator amplitude %.3f mV" $gain $amplitude_mv]

    # Active macro, ripple from the end of the filter hold. The first run
    # only scales the regulator, so it ends 100 ns earlier, when the tank's
    # start (24 ns time constant) has died away.
    lassign [sweep::settle $code ""] start_mv settle
    set t_stop [expr {$settle + $duration}]
    set circuit [active_circuit $code $amplitude_mv $settle $start_mv]
    lassign [ripple_run active $circuit [expr {$t_stop - 100e-9}] {v(vdd) v(sw)}] rail_mv data

    # The active array damps the tank more than the passive one, so the
    # regulator amplitude is scaled once more to bring the rail to 15 mV.
    set amplitude_mv [expr {$amplitude_mv * $target_mv / $rail_mv}]
    set circuit [active_circuit $code $amplitude_mv $settle $start_mv]
    lassign [ripple_run active2 $circuit $t_stop {v(vdd) v(sw)}] rail_mv data
    puts [format "regulator amplitude %.3f mV for the active macro" $amplitude_mv]
    set wave [ngspice::read_wrdata $data 3]
    set toggles [ring::toggles [dict get $wave time] [dict get $wave v(sw)] \
        $settle $t_stop [expr {$macro::vdd / 2.0}]]

    macro::figure toggles $toggles %d
    macro::figure ripple_mv $rail_mv %.2f
    macro::figure code $code %d
}
