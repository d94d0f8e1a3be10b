# ----------------------------------------------------------------------------
# offset.tcl  Untrimmed V_SW at mid code
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] .. tcl andecap.tcl]

macro::main {
    set record [sweep::threshold mid 16 ""]
    macro::figure vsw_mv [dict get $record vsw_mv]
    macro::figure filter_drop_mv [dict get $record vfilt_drop_mv]
}
