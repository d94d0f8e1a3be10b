# ----------------------------------------------------------------------------
# held.tcl  V_SW at temperature with the 27 C code held
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] .. tcl andecap.tcl]

macro::main {
    set trimmed [trim::search {sweep::probe 27} 40.0]
    set code    [dict get $trimmed code]
    puts "trimmed at 27 C: code $code, [dict get $trimmed vsw_mv] mV"

    # Header temperature
    set record [sweep::threshold held $code ""]
    macro::figure vsw_mv [dict get $record vsw_mv]
    macro::figure code $code %d
}
