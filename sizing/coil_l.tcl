# Coil inductance

namespace eval sizing {}

# Returns the inductance of an octagonal coil from the current-sheet formula.
# The formula holds for any count of turns, so a plain spiral's half turns too.
proc sizing::coil_l {args} {
    if {[llength $args] != 4} {
        return -code error -errorcode {SIZING REFUSED} \
            "sizing: coil_l needs turns outer width spacing, got [llength $args] values"
    }
    lassign $args turns outer width spacing

    # Check the geometry
    foreach name {turns outer width spacing} {
        set value [set $name]
        if {![string is double -strict $value]} {
            return -code error -errorcode {SIZING REFUSED} "sizing: $name '$value' is not a number"
        }
        if {!($value > 0 && $value < Inf)} {
            return -code error -errorcode {SIZING REFUSED} "sizing: $name $value must be above zero"
        }
    }
    set inner [expr {$outer - 2 * $turns * $width - 2 * ($turns - 1) * $spacing}]
    if {$inner <= 0} {
        return -code error -errorcode {SIZING REFUSED} \
            "sizing: inner diameter [format %.4g $inner] um is not above zero for $turns turns of $width um at $spacing um in $outer um"
    }

    # Sum the current sheet for an octagon
    set mu0 [expr {4e-7 * acos(-1)}]
    set mean [expr {($outer + $inner) / 2.0 * 1e-6}]
    set fill [expr {($outer - $inner) / double($outer + $inner)}]
    return [expr {$mu0 * $turns * $turns * $mean * 1.07 / 2.0 \
        * (log(2.29 / $fill) + 0.19 * $fill * $fill)}]
}
