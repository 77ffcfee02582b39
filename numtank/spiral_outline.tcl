# Coil track outline

# Returns the outline of a track of half width half about a centre line of
# Manhattan and 45-degree segments, as a list of {x y} points in um. Each
# 45-degree edge lies offset from the centre line's x + y or x - y, so that
# every corner stays on the grid, and each end is square and reaches half past
# its end point. Both end segments must be Manhattan.
proc numtank::spiral_outline {line half offset} {
    # Meet two edges, each given as a kind and a constant
    set meet {{first second} {
        lassign $first kind1 value1
        lassign $second kind2 value2
        switch -- $kind1,$kind2 {
            y,x { return [list $value2 $value1] }
            x,y { return [list $value1 $value2] }
            y,sum { return [list [expr {$value2 - $value1}] $value1] }
            sum,y { return [list [expr {$value1 - $value2}] $value2] }
            y,difference { return [list [expr {$value2 + $value1}] $value1] }
            difference,y { return [list [expr {$value1 + $value2}] $value2] }
            x,sum { return [list $value1 [expr {$value2 - $value1}]] }
            sum,x { return [list $value2 [expr {$value1 - $value2}]] }
            x,difference { return [list $value1 [expr {$value1 - $value2}]] }
            difference,x { return [list $value2 [expr {$value2 - $value1}]] }
        }
        error "numtank: spiral edges $kind1 and $kind2 do not meet on the grid"
    }}

    # Give each segment its left and right edges
    set count [llength $line]
    if {$count < 2} {
        error "numtank: spiral track needs two points, got $count"
    }
    set lefts {}
    set rights {}
    set directions {}
    for {set i 1} {$i < $count} {incr i} {
        lassign [lindex $line $i-1] ax ay
        lassign [lindex $line $i] bx by
        set ux [expr {$bx > $ax + 1e-9 ? 1 : ($bx < $ax - 1e-9 ? -1 : 0)}]
        set uy [expr {$by > $ay + 1e-9 ? 1 : ($by < $ay - 1e-9 ? -1 : 0)}]
        if {$ux == 0 && $uy == 0} {
            error "numtank: spiral track repeats the point ($ax, $ay)"
        }
        if {$uy == 0} {
            lappend lefts [list y [expr {$ay + $ux * $half}]]
            lappend rights [list y [expr {$ay - $ux * $half}]]
        } elseif {$ux == 0} {
            lappend lefts [list x [expr {$ax - $uy * $half}]]
            lappend rights [list x [expr {$ax + $uy * $half}]]
        } elseif {$ux == $uy} {
            lappend lefts [list difference [expr {$ax - $ay - $ux * $offset}]]
            lappend rights [list difference [expr {$ax - $ay + $ux * $offset}]]
        } else {
            lappend lefts [list sum [expr {$ax + $ay + $ux * $offset}]]
            lappend rights [list sum [expr {$ax + $ay - $ux * $offset}]]
        }
        lappend directions [list $ux $uy]
    }

    # Square off both ends half a width past the end points
    set caps {}
    foreach at [list 0 end] sign {-1 1} {
        lassign [lindex $directions $at] ux uy
        if {$ux != 0 && $uy != 0} {
            error "numtank: spiral track ends on a 45-degree segment"
        }
        lassign [lindex $line $at] px py
        if {$uy == 0} {
            lappend caps [list x [expr {$px + $sign * $ux * $half}]]
        } else {
            lappend caps [list y [expr {$py + $sign * $uy * $half}]]
        }
    }

    # Walk out along the left edge and back along the right
    foreach side {lefts rights} {
        set edges [concat [list [lindex $caps 0]] [set $side] [list [lindex $caps 1]]]
        set corners($side) {}
        for {set i 1} {$i < [llength $edges]} {incr i} {
            lassign [apply $meet [lindex $edges $i-1] [lindex $edges $i]] cx cy
            lappend corners($side) [list [snap $cx] [snap $cy]]
        }
    }
    return [concat $corners(lefts) [lreverse $corners(rights)]]
}
