# Fingers and rows of a cell

# Takes a cell's shapes (nm) and its extracted transistors (Magic units,
# nm_per_unit nm each) and returns a dict of fingers and rows. Each finger
# holds its nets, model, gate region centroid and area, row index and end
# flag, and ends lists the end fingers by index, left then right, row by row.
# Each row is one connected piece of diffusion, with its rectangles and
# bounding box in nm.
proc layout::fingers {shapes devices nm_per_unit} {
    foreach key {65/20 66/20} {
        if {![dict exists $shapes $key]} {
            error "layout: no [expr {$key eq {65/20} ? {diffusion} : {poly}}] in the layout"
        }
    }

    # Number the rows, one for each piece of diffusion, from the bottom left
    set diffusion [dict get $shapes 65/20]
    set pieces {}
    foreach members [groups $diffusion] {
        set box [bounds [lmap index $members {lindex $diffusion $index}]]
        lappend pieces [list [lindex $box 1] [lindex $box 0] $members]
    }
    set row_of [lrepeat [llength $diffusion] 0]
    set rows {}
    set row 0
    foreach piece [lsort -integer -index 0 [lsort -integer -index 1 $pieces]] {
        set rects {}
        foreach index [lindex $piece 2] {
            lset row_of $index $row
            lappend rects [lindex $diffusion $index]
        }
        lappend rows [dict create rects $rects box [bounds $rects]]
        incr row
    }

    # Gate regions from poly over diffusion
    set pieces {}
    set piece_row {}
    foreach poly [dict get $shapes 66/20] {
        set index 0
        foreach diff $diffusion {
            if {[overlaps $poly $diff]} {
                lappend pieces [intersect $poly $diff]
                lappend piece_row [lindex $row_of $index]
            }
            incr index
        }
    }
    set regions {}
    foreach members [groups $pieces] {
        set area 0.0
        set sx 0.0
        set sy 0.0
        set rects {}
        foreach index $members {
            lassign [lindex $pieces $index] x0 y0 x1 y1
            set part [expr {double($x1 - $x0) * ($y1 - $y0)}]
            set area [expr {$area + $part}]
            set sx [expr {$sx + $part * ($x0 + $x1) / 2.0}]
            set sy [expr {$sy + $part * ($y0 + $y1) / 2.0}]
            lappend rects [lindex $pieces $index]
        }
        lappend regions [dict create rects $rects area $area x [expr {$sx / $area}] y [expr {$sy / $area}] \
            row [lindex $piece_row [lindex $members 0]]]
    }

    # Each extracted device on its gate region
    set fingers {}
    foreach device $devices {
        set px [expr {[dict get $device x] * $nm_per_unit}]
        set py [expr {[dict get $device y] * $nm_per_unit}]
        set match -1
        set index 0
        foreach region $regions {
            foreach rect [dict get $region rects] {
                lassign $rect x0 y0 x1 y1
                if {$px >= $x0 && $px <= $x1 && $py >= $y0 && $py <= $y1} { set match $index }
            }
            incr index
        }
        if {$match < 0} {
            error "layout: device at ($px, $py) nm has no gate region under it"
        }
        set region [lindex $regions $match]
        lappend fingers [dict create gate [dict get $device gate] diffusion [dict get $device diffusion] \
            body [dict get $device body] model [dict get $device model] \
            x [dict get $region x] y [dict get $region y] area [dict get $region area] row [dict get $region row] end 0]
    }
    if {[llength $fingers] != [llength $regions]} {
        error "layout: [llength $regions] gate regions but [llength $fingers] extracted devices"
    }

    # Mark the two end fingers of every row. A row of one finger lists it
    # twice among the ends, once for each end.
    set members [dict create]
    set index 0
    foreach finger $fingers {
        dict lappend members [dict get $finger row] [list [dict get $finger x] $index]
        incr index
    }
    set ends {}
    dict for {row list} $members {
        set list [lsort -real -index 0 $list]
        foreach member [list [lindex $list 0] [lindex $list end]] {
            set index [lindex $member 1]
            lset fingers $index [dict replace [lindex $fingers $index] end 1]
            lappend ends $index
        }
    }
    return [dict create fingers $fingers rows $rows ends $ends]
}

# Bounding box of rectangles
proc layout::bounds {rects} {
    set xs {}
    set ys {}
    foreach rect $rects {
        lassign $rect x0 y0 x1 y1
        lappend xs $x0 $x1
        lappend ys $y0 $y1
    }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
}

# Box in nm written in um for a report line
proc layout::place {box} {
    return [format "(%.3f, %.3f) to (%.3f, %.3f) um" {*}[lmap value $box {expr {$value / 1000.0}}]]
}
