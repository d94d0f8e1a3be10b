# ----------------------------------------------------------------------------
# check.tcl  Input checks shared by the measurement code
# ----------------------------------------------------------------------------

namespace eval check {
    namespace export number
}

proc check::number {label value} {
    if {![string is double -strict $value]
            || [catch {expr {abs($value) < Inf}} finite] || !$finite} {
        error "$label: not a finite number: \"$value\""
    }
    return $value
}
