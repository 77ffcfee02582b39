# Track centre lines from outlines

namespace eval layout {
    # Each line class with the direction of travel along its parameter t and
    # the form a x + b y = c of its lines. Class h holds y = c, v holds x = c,
    # d holds y - x = c and a holds y + x = c, with t the x of a point except on
    # v, where it is the y.
    variable line_classes {
        h {travel {1 0} form {0 1}}
        v {travel {0 1} form {1 0}}
        d {travel {1 1} form {-1 1}}
        a {travel {1 -1} form {1 1}}
    }
}

# Returns the class, constant and parameters {class c ta tb} of the line
# through an edge that is Manhattan or at 45 degrees
proc layout::edge_class {xa ya xb yb} {
    if {$ya == $yb} { return [list h $ya $xa $xb] }
    if {$xa == $xb} { return [list v $xa $ya $yb] }
    if {$xb - $xa == $yb - $ya} { return [list d [expr {$ya - $xa}] $xa $xb] }
    return [list a [expr {$ya + $xa}] $xa $xb]
}

# Returns the point {x y} at parameter t on a line of a class
proc layout::line_point {class c t} {
    switch -- $class {
        h { return [list $t $c] }
        v { return [list $c $t] }
        d { return [list $t [expr {$t + $c}]] }
        a { return [list $t [expr {$c - $t}]] }
    }
    error "layout: unknown line class '$class'"
}

# Returns the crossing {x y} of two lines, each given as {class c}
proc layout::line_crossing {first second} {
    variable line_classes
    lassign $first class1 c1
    lassign $second class2 c2
    lassign [dict get $line_classes $class1 form] a1 b1
    lassign [dict get $line_classes $class2 form] a2 b2
    set det [expr {$a1 * $b2 - $a2 * $b1}]
    if {$det == 0} {
        error "layout: lines $class1 $c1 and $class2 $c2 are parallel"
    }
    return [list [expr {($c1 * $b2 - $c2 * $b1) / double($det)}] [expr {($a1 * $c2 - $a2 * $c1) / double($det)}]]
}

# Refuses two pieces of one layer that overlap. Each piece is convex, and
# every edge is Manhattan or at 45 degrees, so two pieces overlap exactly
# when their spans overlap on x, y, x + y and x - y alike.
proc layout::check_overlaps {pieces} {
    set bounds {}
    foreach piece $pieces {
        set spans {}
        foreach axis {{1 0} {0 1} {1 1} {1 -1}} {
            lassign $axis p q
            set values [lmap {x y} $piece {expr {$p * $x + $q * $y}}]
            lappend spans [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]
        }
        lappend bounds [concat $spans [list [lrange $piece 0 1]]]
    }

    # Sweep along x
    set active {}
    foreach bound [lsort -integer -index 0 $bounds] {
        set kept {}
        foreach other $active {
            if {[lindex $other 1] <= [lindex $bound 0]} { continue }
            lappend kept $other
            set overlap 1
            foreach low {0 2 4 6} {
                set high [expr {$low + 1}]
                if {min([lindex $other $high], [lindex $bound $high]) - max([lindex $other $low], [lindex $bound $low]) <= 0} {
                    set overlap 0
                    break
                }
            }
            if {$overlap} {
                lassign [lindex $bound 8] x y
                error "layout: two shapes overlap near ($x, $y), where the outline reader needs shapes that meet only along their edges"
            }
        }
        lappend kept $bound
        set active $kept
    }
}

# Returns the outline of the union of non-overlapping convex pieces, each a
# flat x y list in anticlockwise order, as edges {class c t0 t1 inward} with
# t0 < t1. inward is 1 where the shape lies on the side of larger c and -1
# where it lies on the side of smaller c. An edge that two pieces share is
# inside the union and left out.
proc layout::outline_edges {pieces} {
    # Collect piece edges by line
    set lines [dict create]
    foreach piece $pieces {
        set count [expr {[llength $piece] / 2}]
        for {set i 0} {$i < $count} {incr i} {
            lassign [lrange $piece [expr {2 * $i}] [expr {2 * $i + 1}]] xa ya
            set j [expr {($i + 1) % $count}]
            lassign [lrange $piece [expr {2 * $j}] [expr {2 * $j + 1}]] xb yb
            lassign [edge_class $xa $ya $xb $yb] class c ta tb
            set inward [expr {($tb > $ta ? 1 : -1) * ($class eq "v" ? -1 : 1)}]
            dict lappend lines [list $class $c] [list [expr {min($ta, $tb)}] [expr {max($ta, $tb)}] $inward]
        }
    }

    # Keep stretches covered once
    set edges {}
    dict for {line spans} $lines {
        lassign $line class c
        array unset step
        foreach span $spans {
            lassign $span t0 t1 inward
            set side [expr {$inward > 0 ? "up" : "down"}]
            foreach t [list $t0 $t1] change {1 -1} {
                if {![info exists step($side,$t)]} { set step($side,$t) 0 }
                incr step($side,$t) $change
            }
        }
        set marks [lsort -integer -unique [concat {*}[lmap span $spans {lrange $span 0 1}]]]
        set up 0
        set down 0
        set runs {}
        for {set k 0} {$k < [llength $marks] - 1} {incr k} {
            set t0 [lindex $marks $k]
            set t1 [lindex $marks $k+1]
            if {[info exists step(up,$t0)]} { incr up $step(up,$t0) }
            if {[info exists step(down,$t0)]} { incr down $step(down,$t0) }
            if {$up > 1 || $down > 1} {
                lassign [line_point $class $c $t0] x y
                error "layout: two shapes overlap along an edge at ($x, $y)"
            }
            if {$up + $down != 1} { continue }
            set inward [expr {$up ? 1 : -1}]
            if {[llength $runs] && [lindex $runs end 1] == $t0 && [lindex $runs end 2] == $inward} {
                lset runs end 1 $t1
            } else {
                lappend runs [list $t0 $t1 $inward]
            }
        }
        foreach run $runs {
            lappend edges [list $class $c {*}$run]
        }
    }
    return $edges
}

# Chains outline edges into closed loops, each walked with the shape on its
# left, as a list of {class c from to inward}, from and to being the
# parameters where the walk enters and leaves the edge
proc layout::outline_loops {edges} {
    # Find each edge's ends
    set records {}
    foreach edge $edges {
        lassign $edge class c t0 t1 inward
        set forward [expr {($inward > 0) != ($class eq "v")}]
        lassign [expr {$forward ? [list $t0 $t1] : [list $t1 $t0]}] from to
        set index [llength $records]
        lappend records [list $class $c $from $to $inward]
        set start [line_point $class $c $from]
        if {[info exists leaving($start)]} {
            lassign $start x y
            error "layout: the outline touches itself at ($x, $y)"
        }
        set leaving($start) $index
    }

    # Walk the loops
    set loops {}
    set used [lrepeat [llength $records] 0]
    for {set first 0} {$first < [llength $records]} {incr first} {
        if {[lindex $used $first]} { continue }
        set loop {}
        set index $first
        while {![lindex $used $index]} {
            lset used $index 1
            set record [lindex $records $index]
            lappend loop $record
            lassign $record class c from to
            set end [line_point $class $c $to]
            if {![info exists leaving($end)]} {
                lassign $end x y
                error "layout: the outline is open at ($x, $y)"
            }
            set index $leaving($end)
        }
        if {$index != $first} {
            error "layout: the outline branches at edge $index"
        }
        lappend loops $loop
    }
    return $loops
}

# Returns twice the signed area that a loop encloses, positive anticlockwise
proc layout::loop_area {loop} {
    set sum 0.0
    foreach record $loop {
        lassign $record class c from to
        lassign [line_point $class $c $from] xa ya
        lassign [line_point $class $c $to] xb yb
        set sum [expr {$sum + $xa * $yb - $xb * $ya}]
    }
    return $sum
}

# Returns the centre line of one track from its outline loop, as segments
# {x0 y0 x1 y1 width} in the units of the loop, from one end to the other.
# A track runs between two square ends. Every edge along one side faces its
# partner on the other side, and each bend is mitred, one corner a side. The
# centre line's bends lie where the midlines of neighbouring stretches cross,
# and each end lies half the width inside its square end.
proc layout::loop_track {loop} {
    variable line_classes
    set count [llength $loop]
    lassign [line_point {*}[lrange [lindex $loop 0] 0 2]] x y
    if {$count < 4 || $count % 2} {
        error "layout: the shape at ($x, $y) has $count edges, which no single track of square ends has"
    }
    set sides [expr {($count - 2) / 2}]
    set crossing {h v v h d a a d}

    # Try each edge as an end
    set best ""
    for {set i 0} {$i < $count} {incr i} {
        set widths {}
        set fits 1
        for {set k 1} {$k <= $sides} {incr k} {
            lassign [lindex $loop [expr {($i + $k) % $count}]] class_left c_left from_left to_left inward_left
            lassign [lindex $loop [expr {($i - $k + $count) % $count}]] class_right c_right from_right to_right inward_right
            if {$class_left ne $class_right || $inward_left != -$inward_right \
                || ($inward_left > 0 ? $c_left >= $c_right : $c_left <= $c_right)} {
                set fits 0
                break
            }
            set common [expr {min(max($from_left, $to_left), max($from_right, $to_right)) \
                - max(min($from_left, $to_left), min($from_right, $to_right))}]
            if {$common <= 0} {
                set fits 0
                break
            }
            lappend widths [expr {abs($c_right - $c_left) / ($class_left in {h v} ? 1.0 : sqrt(2.0))}]
        }
        if {!$fits} { continue }
        foreach end [list $i [expr {($i + $sides + 1) % $count}]] k [list 1 $sides] {
            set end_class [lindex $loop $end 0]
            set side_class [lindex $loop [expr {($i + $k) % $count}] 0]
            if {[dict get $crossing $end_class] ne $side_class} { set fits 0 }
        }
        if {!$fits} { continue }
        set widest [tcl::mathfunc::max {*}$widths]
        if {$best eq "" || $widest < [lindex $best 1]} {
            set best [list $i $widest $widths]
        }
    }
    if {$best eq ""} {
        error "layout: the shape at ($x, $y) is not one track of constant width with square ends and mitred bends"
    }
    lassign $best i widest widths

    # Find midlines and travel
    set lines {}
    set directions {}
    for {set k 1} {$k <= $sides} {incr k} {
        lassign [lindex $loop [expr {($i + $k) % $count}]] class c_left from to
        set c_right [lindex $loop [expr {($i - $k + $count) % $count}] 1]
        lappend lines [list $class [expr {($c_left + $c_right) / 2.0}]]
        lassign [dict get $line_classes $class travel] ux uy
        set sign [expr {$to > $from ? 1 : -1}]
        set norm [expr {hypot($ux, $uy)}]
        lappend directions [list [expr {$sign * $ux / $norm}] [expr {$sign * $uy / $norm}]]
    }

    # Place the ends and bends
    set first_end [lrange [lindex $loop $i] 0 1]
    set last_end [lrange [lindex $loop [expr {($i + $sides + 1) % $count}]] 0 1]
    lassign [line_crossing $first_end [lindex $lines 0]] qx qy
    lassign [lindex $directions 0] ux uy
    set half [expr {[lindex $widths 0] / 2.0}]
    set points [list [list [expr {$qx + $half * $ux}] [expr {$qy + $half * $uy}]]]
    for {set k 1} {$k < $sides} {incr k} {
        lappend points [line_crossing [lindex $lines $k-1] [lindex $lines $k]]
    }
    lassign [line_crossing $last_end [lindex $lines end]] qx qy
    lassign [lindex $directions end] ux uy
    set half [expr {[lindex $widths end] / 2.0}]
    lappend points [list [expr {$qx - $half * $ux}] [expr {$qy - $half * $uy}]]

    # Check each stretch runs forward
    set segments {}
    for {set k 0} {$k < $sides} {incr k} {
        lassign [lindex $points $k] xa ya
        lassign [lindex $points $k+1] xb yb
        lassign [lindex $directions $k] ux uy
        if {($xb - $xa) * $ux + ($yb - $ya) * $uy <= 0} {
            error "layout: the shape at ($x, $y) is too short along ($xa, $ya) to ($xb, $yb) for its width and bends"
        }
        lappend segments [list $xa $ya $xb $yb [lindex $widths $k]]
    }
    return $segments
}

# Returns the centre lines of every track of one layer, given as polygons of
# flat x y lists, as one list of segments {x0 y0 x1 y1 width} a track
proc layout::tracks {polygons} {
    # Cut the shapes into convex pieces
    set pieces {}
    foreach polygon $polygons {
        lappend pieces {*}[polygon_pieces $polygon]
    }
    check_overlaps $pieces

    # Trace the union's outlines
    set loops [outline_loops [outline_edges $pieces]]
    foreach loop $loops {
        if {[loop_area $loop] <= 0} {
            lassign [line_point {*}[lrange [lindex $loop 0] 0 2]] x y
            error "layout: the shape with an edge at ($x, $y) holds a hole"
        }
    }

    # Read each outline as a track
    return [lmap loop $loops {loop_track $loop}]
}
