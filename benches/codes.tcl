# ----------------------------------------------------------------------------
# codes.tcl  V_SW at every code, to 0.1 mV
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] .. tcl andecap.tcl]

# The codes are read upward, each settling from the level that the code
# below left. A coarse sweep starts 1 mV short of the code below, and the
# fine one 1 mV short of the coarse result. "tclsh codes.tcl revision"
# reads the detector's next revision.
macro::arguments $argv codes.tcl

macro::main {
    set values {}
    set start  ""
    for {set code 0} {$code <= 31} {incr code} {
        set coarse [sweep::threshold coarse$code $code "" 0.5 $start]
        set begin  [expr {max(0.0, round(10 * ([dict get $coarse vsw_mv] - 1.0)) / 10.0)}]
        set fine   [sweep::threshold fine$code $code "" 0.1 $begin 15]
        set vsw    [dict get $fine vsw_mv]
        lappend values $vsw
        set start  [expr {max(0.0, round(2 * ($vsw - 1.0)) / 2.0)}]

        # Trip against the filter drop at rest, their difference is the offset
        set drop [dict get $fine vfilt_drop_mv]
        puts [format "code %2d: V_SW %.2f mV, VDD - VFILT %.2f mV, offset %.2f mV" \
            $code $vsw $drop [expr {$vsw - $drop}]]
    }

    set steps {}
    foreach low [lrange $values 0 end-1] high [lrange $values 1 end] {
        lappend steps [expr {$high - $low}]
    }
    macro::figure vsw_low_mv  [lindex $values 0]
    macro::figure vsw_high_mv [lindex $values end]
    macro::figure step_max_mv [tcl::mathfunc::max {*}$steps]
    macro::figure step_min_mv [tcl::mathfunc::min {*}$steps]
}
