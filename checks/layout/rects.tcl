# Rectangle operations

proc layout::overlaps {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    return [expr {$ax0 < $bx1 && $bx0 < $ax1 && $ay0 < $by1 && $by0 < $ay1}]
}

proc layout::touches {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    set x [expr {min($ax1, $bx1) - max($ax0, $bx0)}]
    set y [expr {min($ay1, $by1) - max($ay0, $by0)}]
    return [expr {$x >= 0 && $y >= 0 && ($x > 0 || $y > 0)}]
}

proc layout::intersect {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    return [list [expr {max($ax0, $bx0)}] [expr {max($ay0, $by0)}] [expr {min($ax1, $bx1)}] [expr {min($ay1, $by1)}]]
}

proc layout::grow {rect amount} {
    lassign $rect x0 y0 x1 y1
    return [list [expr {$x0 - $amount}] [expr {$y0 - $amount}] [expr {$x1 + $amount}] [expr {$y1 + $amount}]]
}

# Groups rectangles that overlap or share an edge; returns lists of indices
proc layout::groups {rects} {
    set count [llength $rects]
    set parent {}
    for {set i 0} {$i < $count} {incr i} { lappend parent $i }
    set order [lsort -integer -indices [lmap rect $rects {lindex $rect 0}]]
    for {set k 0} {$k < $count} {incr k} {
        set i [lindex $order $k]
        set right [lindex $rects $i 2]
        for {set m [expr {$k + 1}]} {$m < $count} {incr m} {
            set j [lindex $order $m]
            if {[lindex $rects $j 0] > $right} { break }
            if {[touches [lindex $rects $i] [lindex $rects $j]]} {
                set ri $i
                while {[lindex $parent $ri] != $ri} { set ri [lindex $parent $ri] }
                set rj $j
                while {[lindex $parent $rj] != $rj} { set rj [lindex $parent $rj] }
                if {$ri != $rj} { lset parent $rj $ri }
            }
        }
    }
    set members [dict create]
    for {set i 0} {$i < $count} {incr i} {
        set root $i
        while {[lindex $parent $root] != $root} { set root [lindex $parent $root] }
        dict lappend members $root $i
    }
    return [dict values $members]
}

# Parts of rectangles that lie inside any of the areas
proc layout::clip {rects areas} {
    set parts {}
    foreach rect $rects {
        foreach area $areas {
            if {[overlaps $rect $area]} { lappend parts [intersect $rect $area] }
        }
    }
    return $parts
}

# Parts of rectangles that lie outside every hole
proc layout::subtract {rects holes} {
    set parts $rects
    foreach hole $holes {
        lassign $hole h0 g0 h1 g1
        set next {}
        foreach rect $parts {
            if {![overlaps $rect $hole]} {
                lappend next $rect
                continue
            }
            lassign $rect x0 y0 x1 y1

            # Keep the slabs below and above the hole, then left and right of it
            if {$y0 < $g0} { lappend next [list $x0 $y0 $x1 $g0] }
            if {$g1 < $y1} { lappend next [list $x0 $g1 $x1 $y1] }
            set b0 [expr {max($y0, $g0)}]
            set b1 [expr {min($y1, $g1)}]
            if {$x0 < $h0} { lappend next [list $x0 $b0 $h0 $b1] }
            if {$h1 < $x1} { lappend next [list $h1 $b0 $x1 $b1] }
        }
        set parts $next
    }
    return $parts
}
