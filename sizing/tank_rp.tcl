# Parallel tank resistance

namespace eval sizing {}

proc sizing::tank_rp {args} {
    if {[llength $args] != 3} {
        return -code error -errorcode {SIZING REFUSED} \
            "sizing: tank_rp needs l r freq, got [llength $args] values"
    }
    lassign $args l r freq

    # Check the inputs
    foreach name {l r freq} {
        set value [set $name]
        if {![string is double -strict $value]} {
            return -code error -errorcode {SIZING REFUSED} "sizing: $name '$value' is not a number"
        }
        if {!($value > 0 && $value < Inf)} {
            return -code error -errorcode {SIZING REFUSED} "sizing: $name $value must be above zero"
        }
    }

    # Convert the series loss
    set reactance [expr {2 * acos(-1) * $freq * $l}]
    return [expr {$reactance * $reactance / $r}]
}
