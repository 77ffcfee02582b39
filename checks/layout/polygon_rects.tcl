# Rectilinear polygon to rectangles

# Splits a closed rectilinear polygon, given as a flat x y list, into
# horizontal slabs. A polygon with a slanted edge is refused.
proc layout::polygon_rects {xy} {
    if {[llength $xy] < 8 || [llength $xy] % 2} {
        error "layout: polygon with [expr {[llength $xy] / 2}] points"
    }
    set points {}
    foreach {x y} $xy { lappend points [list $x $y] }
    if {[lindex $points 0] ne [lindex $points end]} { lappend points [lindex $points 0] }

    set edges {}
    set ys {}
    for {set i 1} {$i < [llength $points]} {incr i} {
        lassign [lindex $points $i-1] xa ya
        lassign [lindex $points $i] xb yb
        if {$xa != $xb && $ya != $yb} {
            error "layout: polygon edge ($xa,$ya) to ($xb,$yb) is not rectilinear"
        }
        if {$xa == $xb && $ya != $yb} {
            lappend edges [list $xa [expr {min($ya, $yb)}] [expr {max($ya, $yb)}]]
        }
        lappend ys $ya
    }
    set ys [lsort -integer -unique $ys]

    set rects {}
    for {set k 1} {$k < [llength $ys]} {incr k} {
        set y0 [lindex $ys $k-1]
        set y1 [lindex $ys $k]
        set crossings {}
        foreach edge $edges {
            lassign $edge x e0 e1
            if {$e0 <= $y0 && $e1 >= $y1} { lappend crossings $x }
        }
        set crossings [lsort -integer $crossings]
        foreach {xa xb} $crossings {
            if {$xb ne "" && $xb > $xa} { lappend rects [list $xa $y0 $xb $y1] }
        }
    }
    return $rects
}
