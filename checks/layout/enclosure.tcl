# Closed-loop test on a compressed grid

# Rasterises the rectangles of one ring layer on the grid of their own edges
# and returns {pieces enclosed}: the number of connected pieces, and whether
# every inner rectangle is cut off from the outside. Pieces connect through
# edges only, and the outside leaks through corners, as in the mask.
proc layout::enclosure {rects inner} {
    if {[llength $rects] == 0} { return {0 0} }
    set xs {}
    set ys {}
    foreach rect [concat $rects $inner] {
        lassign $rect x0 y0 x1 y1
        lappend xs $x0 $x1
        lappend ys $y0 $y1
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set xs [linsert $xs 0 [expr {[lindex $xs 0] - 1}]]
    lappend xs [expr {[lindex $xs end] + 1}]
    set ys [linsert $ys 0 [expr {[lindex $ys 0] - 1}]]
    lappend ys [expr {[lindex $ys end] + 1}]
    set i 0
    foreach x $xs { set column($x) $i; incr i }
    set j 0
    foreach y $ys { set line($y) $j; incr j }
    set nx [expr {[llength $xs] - 1}]
    set ny [expr {[llength $ys] - 1}]

    # Occupied cells
    set grid [lrepeat [expr {$nx * $ny}] 0]
    foreach rect $rects {
        lassign $rect x0 y0 x1 y1
        for {set i $column($x0)} {$i < $column($x1)} {incr i} {
            for {set j $line($y0)} {$j < $line($y1)} {incr j} {
                lset grid [expr {$i * $ny + $j}] 1
            }
        }
    }

    # Pieces, by edge neighbours
    set pieces 0
    set seen $grid
    for {set cell 0} {$cell < $nx * $ny} {incr cell} {
        if {[lindex $seen $cell] != 1} { continue }
        incr pieces
        lset seen $cell 2
        set stack [list $cell]
        while {[llength $stack]} {
            set here [lindex $stack end]
            set stack [lrange $stack 0 end-1]
            set i [expr {$here / $ny}]
            set j [expr {$here % $ny}]
            foreach {di dj} {1 0 -1 0 0 1 0 -1} {
                set a [expr {$i + $di}]
                set b [expr {$j + $dj}]
                if {$a < 0 || $b < 0 || $a >= $nx || $b >= $ny} { continue }
                set next [expr {$a * $ny + $b}]
                if {[lindex $seen $next] == 1} {
                    lset seen $next 2
                    lappend stack $next
                }
            }
        }
    }

    # Outside, by edge and corner neighbours
    set outside $grid
    lset outside 0 3
    set stack [list 0]
    while {[llength $stack]} {
        set here [lindex $stack end]
        set stack [lrange $stack 0 end-1]
        set i [expr {$here / $ny}]
        set j [expr {$here % $ny}]
        foreach {di dj} {1 0 -1 0 0 1 0 -1 1 1 1 -1 -1 1 -1 -1} {
            set a [expr {$i + $di}]
            set b [expr {$j + $dj}]
            if {$a < 0 || $b < 0 || $a >= $nx || $b >= $ny} { continue }
            set next [expr {$a * $ny + $b}]
            if {[lindex $outside $next] == 0} {
                lset outside $next 3
                lappend stack $next
            }
        }
    }
    set enclosed 1
    foreach rect $inner {
        lassign $rect x0 y0 x1 y1
        for {set i $column($x0)} {$i < $column($x1) && $enclosed} {incr i} {
            for {set j $line($y0)} {$j < $line($y1)} {incr j} {
                if {[lindex $outside [expr {$i * $ny + $j}]] == 3} { set enclosed 0; break }
            }
        }
    }
    return [list $pieces $enclosed]
}
