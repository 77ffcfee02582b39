# Polygons with 45-degree edges

namespace eval layout {}

# Returns a closed polygon, given as a flat x y list, without its closing point
# and without repeated points. A polygon of fewer than three corners, or with
# an edge that is neither Manhattan nor at 45 degrees, is refused.
proc layout::polygon_points {xy} {
    if {[llength $xy] % 2 || [llength $xy] < 6} {
        error "layout: polygon with [expr {[llength $xy] / 2}] points"
    }

    # Drop repeated points
    set points {}
    foreach {x y} $xy {
        if {[llength $points] && [lrange $points end-1 end] eq [list $x $y]} { continue }
        lappend points $x $y
    }
    if {[lrange $points 0 1] eq [lrange $points end-1 end]} {
        set points [lrange $points 0 end-2]
    }
    set count [expr {[llength $points] / 2}]
    if {$count < 3} {
        error "layout: polygon with $count distinct points"
    }

    # Check each edge's angle
    for {set i 0} {$i < $count} {incr i} {
        lassign [lrange $points [expr {2 * $i}] [expr {2 * $i + 1}]] xa ya
        set j [expr {($i + 1) % $count}]
        lassign [lrange $points [expr {2 * $j}] [expr {2 * $j + 1}]] xb yb
        set dx [expr {abs($xb - $xa)}]
        set dy [expr {abs($yb - $ya)}]
        if {$dx != 0 && $dy != 0 && $dx != $dy} {
            error "layout: polygon edge ($xa,$ya) to ($xb,$yb) is neither Manhattan nor at 45 degrees"
        }
    }
    return $points
}

# Splits a polygon of Manhattan and 45-degree edges, given as a flat x y list
# of integer coordinates, into horizontal slabs. Each piece is a convex
# trapezoid or triangle, returned as a flat x y list in anticlockwise order. A
# polygon whose edges cross is refused.
proc layout::polygon_pieces {xy} {
    set points [polygon_points $xy]
    set count [expr {[llength $points] / 2}]

    # Collect edges and slopes
    set edges {}
    set ys {}
    for {set i 0} {$i < $count} {incr i} {
        lassign [lrange $points [expr {2 * $i}] [expr {2 * $i + 1}]] xa ya
        set j [expr {($i + 1) % $count}]
        lassign [lrange $points [expr {2 * $j}] [expr {2 * $j + 1}]] xb yb
        lappend ys $ya
        if {$ya == $yb} { continue }
        if {$ya > $yb} {
            lassign [list $xb $yb $xa $ya] xa ya xb yb
        }
        lappend edges [list $xa $ya $yb [expr {($xb - $xa) / ($yb - $ya)}]]
    }
    set ys [lsort -integer -unique $ys]

    # Pair edges across each slab
    set pieces {}
    for {set k 1} {$k < [llength $ys]} {incr k} {
        set y0 [lindex $ys $k-1]
        set y1 [lindex $ys $k]
        set crossings {}
        foreach edge $edges {
            lassign $edge xa ya yb slope
            if {$ya <= $y0 && $yb >= $y1} {
                lappend crossings [list [expr {$xa + ($y0 - $ya) * $slope}] [expr {$xa + ($y1 - $ya) * $slope}]]
            }
        }
        set crossings [lsort -command {apply {{a b} {
            expr {[tcl::mathop::+ {*}$a] - [tcl::mathop::+ {*}$b]}
        }}} $crossings]
        for {set i 1} {$i < [llength $crossings]} {incr i} {
            lassign [lindex $crossings $i-1] left0 left1
            lassign [lindex $crossings $i] right0 right1
            if {$left0 > $right0 || $left1 > $right1} {
                error "layout: polygon edges cross between y = $y0 and $y1"
            }
        }
        if {[llength $crossings] % 2} {
            error "layout: polygon is not closed between y = $y0 and $y1"
        }
        foreach {left right} $crossings {
            lassign $left l0 l1
            lassign $right r0 r1
            set corners {}
            foreach point [list [list $l0 $y0] [list $r0 $y0] [list $r1 $y1] [list $l1 $y1]] {
                if {[llength $corners] && [lindex $corners end] eq $point} { continue }
                lappend corners $point
            }
            if {[lindex $corners 0] eq [lindex $corners end]} {
                set corners [lrange $corners 0 end-1]
            }
            if {[llength $corners] >= 3} {
                lappend pieces [concat {*}$corners]
            }
        }
    }
    return $pieces
}
