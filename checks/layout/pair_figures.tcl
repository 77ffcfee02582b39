# Centroid and dummies of a matched pair

# Takes a cell's shapes (nm) and its extracted devices (Magic units, nm_per_unit
# nm each) and returns a dict of offset_nm, missing_dummies and the devices seen.
proc layout::pair_figures {shapes devices nm_per_unit} {
    foreach key {65/20 66/20} {
        if {![dict exists $shapes $key]} {
            error "layout: no [expr {$key eq {65/20} ? {diffusion} : {poly}}] in the layout"
        }
    }

    # Number the rows, one for each piece of diffusion
    set diffusion [dict get $shapes 65/20]
    set row_of [lrepeat [llength $diffusion] 0]
    set row 0
    foreach members [groups $diffusion] {
        foreach index $members { lset row_of $index $row }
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
            x [dict get $region x] y [dict get $region y] area [dict get $region area] row [dict get $region row] end 0]
    }
    if {[llength $fingers] != [llength $regions]} {
        error "layout: [llength $regions] gate regions but [llength $fingers] extracted devices"
    }

    # Mark the two end fingers of every row
    set rows [dict create]
    set index 0
    foreach finger $fingers {
        dict lappend rows [dict get $finger row] [list [dict get $finger x] $index]
        incr index
    }
    set ends {}
    dict for {row members} $rows {
        set members [lsort -real -index 0 $members]
        foreach member [list [lindex $members 0] [lindex $members end]] {
            set index [lindex $member 1]
            lset fingers $index [dict replace [lindex $fingers $index] end 1]
            lappend ends $index
        }
    }

    # An end finger with its gate on one of its own diffusions is tied and
    # belongs to no device. Fingers inside a row always count as active, so
    # that a short from the source to a drain cannot turn them into dummies.
    set marked {}
    foreach finger $fingers {
        set tied [expr {[dict get $finger end] && [dict get $finger gate] in [dict get $finger diffusion]}]
        lappend marked [dict replace $finger tied $tied]
    }
    set fingers $marked

    # The source is the one diffusion net that every active finger shares; a
    # tied end finger with its gate on it is a dummy, one on a drain is neither
    set shared ""
    foreach finger $fingers {
        if {[dict get $finger tied]} { continue }
        set nets [lsort -unique [dict get $finger diffusion]]
        set shared [expr {$shared eq "" ? $nets : [lmap net $shared {expr {$net in $nets ? $net : [continue]}}]}]
    }
    if {[llength $shared] != 1} {
        error "layout: the active fingers share [llength $shared] diffusion nets ([join $shared {, }]); a pair shares one source"
    }
    set source [lindex $shared 0]
    set marked {}
    foreach finger $fingers {
        lappend marked [dict replace $finger dummy [expr {[dict get $finger tied] && [dict get $finger gate] eq $source}]]
    }
    set fingers $marked

    # Device A and device B by gate net
    set sums [dict create]
    foreach finger $fingers {
        if {[dict get $finger tied]} { continue }
        set gate [dict get $finger gate]
        if {![dict exists $sums $gate]} { dict set sums $gate {0.0 0.0 0.0} }
        lassign [dict get $sums $gate] area sx sy
        set part [dict get $finger area]
        dict set sums $gate [list [expr {$area + $part}] [expr {$sx + $part * [dict get $finger x]}] [expr {$sy + $part * [dict get $finger y]}]]
    }
    if {[dict size $sums] != 2} {
        error "layout: the active fingers form [dict size $sums] devices by gate net ([join [dict keys $sums] {, }]); a pair has 2"
    }
    set centres {}
    dict for {gate sum} $sums {
        lassign $sum area sx sy
        lappend centres [expr {$sx / $area}] [expr {$sy / $area}]
    }
    lassign $centres ax ay bx by
    set offset [expr {hypot($ax - $bx, $ay - $by)}]

    # Row ends without a dummy
    set missing 0
    foreach index $ends {
        if {![dict get [lindex $fingers $index] dummy]} { incr missing }
    }
    return [dict create offset_nm $offset missing_dummies $missing devices [dict keys $sums] fingers [llength $fingers]]
}
