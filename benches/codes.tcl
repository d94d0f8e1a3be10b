# ----------------------------------------------------------------------------
# codes.tcl  V_SW at every code, to 0.05 mV
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] .. tcl andecap.tcl]

macro::main {
    set values {}
    for {set code 0} {$code <= 31} {incr code} {

        # Coarse sweep, then 0.05 mV steps from 1 mV short of its result
        set coarse [sweep::threshold coarse$code $code ""]
        set start  [expr {max(0.0, [dict get $coarse vsw_mv] - 1.0)}]
        set fine   [sweep::threshold fine$code $code "" 0.05 $start 30]
        set vsw    [dict get $fine vsw_mv]
        lappend values $vsw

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
