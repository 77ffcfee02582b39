# Current-limited amplitude

namespace eval sizing {}

proc sizing::amplitude {args} {
    if {[llength $args] != 2} {
        return -code error -errorcode {SIZING REFUSED} "sizing: amplitude needs itail (A) and rp (ohm)"
    }
    lassign $args itail rp

    # Check the inputs
    foreach name {itail rp} {
        set value [set $name]
        if {$value eq ""} {
            return -code error -errorcode {SIZING REFUSED} "sizing: $name is missing"
        }
        if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value]} {
            return -code error -errorcode {SIZING REFUSED} "sizing: $name '$value' is not a number"
        }
        if {$value <= 0} {
            return -code error -errorcode {SIZING REFUSED} "sizing: $name $value must be above 0"
        }
    }

    # Take the fundamental of a square current of itail into rp
    return [expr {4.0 / acos(-1) * $itail * $rp}]
}
