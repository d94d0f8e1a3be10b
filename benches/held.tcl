# ----------------------------------------------------------------------------
# held.tcl  V_SW at temperature with the 27 C code held
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] .. tcl andecap.tcl]

macro::main {
    set trimmed [sweep::trimmed]
    set code    [dict get $trimmed code]
    puts "trimmed at 27 C: code $code, [dict get $trimmed vsw_mv] mV"

    # Header temperature, from 10 mV short of the 27 C reading
    set start  [expr {max(0.0, round(2 * ([dict get $trimmed vsw_mv] - 10.0)) / 2.0)}]
    set record [sweep::threshold held $code "" 0.5 $start]
    macro::figure vsw_mv [dict get $record vsw_mv]
    macro::figure code $code %d
}
