# Tank bus connectivity and mirror comparison

namespace eval core {
    # Layers that carry the tank buses, and the via that joins them
    variable metals {71/20 72/20}
    variable via 71/44
    variable bin 20000
}

# Returns 1 when two rectangles in nm share area, or an edge of positive length when touch is 1
proc core::meets {a b touch} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    set dx [expr {min($ax1, $bx1) - max($ax0, $bx0)}]
    set dy [expr {min($ay1, $by1) - max($ay0, $by0)}]
    if {$touch} {
        return [expr {($dx > 0 && $dy >= 0) || ($dx >= 0 && $dy > 0)}]
    }
    return [expr {$dx > 0 && $dy > 0}]
}

# Returns the shapes of metal 4, metal 5 and via4 that connect to the metal 5
# under the point x y in nm, as a sorted list of {layer x0 y0 x1 y1}
proc core::component {shapes x y} {
    variable metals
    variable via
    variable bin

    # List every shape once and file it under the bins it covers
    set items {}
    foreach layer [concat $metals [list $via]] {
        if {![dict exists $shapes $layer]} {
            error "core: the tank layers hold no $layer shape"
        }
        foreach rect [dict get $shapes $layer] {
            lappend items [list $layer {*}$rect]
        }
    }
    set bins [dict create]
    set index 0
    foreach item $items {
        lassign $item layer x0 y0 x1 y1
        for {set bx [expr {$x0 / $bin}]} {$bx <= $x1 / $bin} {incr bx} {
            for {set by [expr {$y0 / $bin}]} {$by <= $y1 / $bin} {incr by} {
                dict lappend bins $bx,$by $index
            }
        }
        incr index
    }

    # Start from the metal 5 under the point
    set seeds {}
    set index 0
    foreach item $items {
        lassign $item layer x0 y0 x1 y1
        if {$layer eq "72/20" && $x >= $x0 && $x <= $x1 && $y >= $y0 && $y <= $y1} {
            lappend seeds $index
        }
        incr index
    }
    if {![llength $seeds]} {
        error "core: no metal 5 under $x $y nm"
    }

    # Walk to every shape that meets one already reached
    set reached [dict create]
    foreach seed $seeds { dict set reached $seed 1 }
    set queue $seeds
    while {[llength $queue]} {
        set queue [lassign $queue current]
        set item [lindex $items $current]
        lassign $item layer x0 y0 x1 y1
        set rect [lrange $item 1 end]
        set near {}
        for {set bx [expr {$x0 / $bin}]} {$bx <= $x1 / $bin} {incr bx} {
            for {set by [expr {$y0 / $bin}]} {$by <= $y1 / $bin} {incr by} {
                if {[dict exists $bins $bx,$by]} { lappend near {*}[dict get $bins $bx,$by] }
            }
        }
        foreach other [lsort -integer -unique $near] {
            if {[dict exists $reached $other]} { continue }
            set candidate [lindex $items $other]
            set other_layer [lindex $candidate 0]
            if {$other_layer eq $layer} {
                set joined [meets $rect [lrange $candidate 1 end] 1]
            } elseif {$layer eq $via || $other_layer eq $via} {
                set joined [meets $rect [lrange $candidate 1 end] 0]
            } else {
                set joined 0
            }
            if {$joined} {
                dict set reached $other 1
                lappend queue $other
            }
        }
    }
    return [lsort [lmap index [dict keys $reached] {lindex $items $index}]]
}

# Mirrors shapes about x = 0
proc core::mirror {shapes} {
    return [lsort [lmap item $shapes {
        lassign $item layer x0 y0 x1 y1
        list $layer [expr {-$x1}] $y0 [expr {-$x0}] $y1
    }]]
}

# Counts the shapes of left, mirrored, that right lacks, and those of right that the mirror lacks
proc core::mirror_misses {left right} {
    set mirrored [core::mirror $left]
    set misses 0
    foreach {from to} [list $mirrored $right $right $mirrored] {
        set present [dict create]
        foreach item $to { dict set present $item 1 }
        foreach item $from {
            if {![dict exists $present $item]} { incr misses }
        }
    }
    return $misses
}
