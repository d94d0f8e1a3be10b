# ----------------------------------------------------------------------------
# timestep.tcl  Codes 0 and 1 at two time steps
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] .. tcl andecap.tcl]

# The lowest code step is about 0.5 mV, so a read that hangs on the time
# step would show here first
macro::main {
    set coarse [dict create]
    foreach code {0 1} {
        dict set coarse $code [dict get [sweep::threshold coarse$code $code ""] vsw_mv]
    }
    foreach step {20e-12 10e-12} label {long short} {
        set sweep::max_step $step
        foreach code {0 1} {
            set start [expr {max(0.0, [dict get $coarse $code] - 1.0)}]
            set fine  [sweep::threshold ${label}$code $code "" 0.05 $start 30]
            set read($label,$code) [dict get $fine vsw_mv]
            puts [format "code %d, time step %.0f ps: %.2f mV" $code [expr {$step * 1e12}] $read($label,$code)]
        }
    }
    macro::figure step_long_mv  [expr {$read(long,1) - $read(long,0)}]
    macro::figure step_short_mv [expr {$read(short,1) - $read(short,0)}]
    macro::figure shift_code0_mv [expr {$read(short,0) - $read(long,0)}]
    macro::figure shift_code1_mv [expr {$read(short,1) - $read(long,1)}]
}
