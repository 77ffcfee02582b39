# Centroid and dummies of a matched pair

# Takes a cell's shapes (nm) and its extracted devices (Magic units, nm_per_unit
# nm each) and returns a dict of offset_nm, missing_dummies and the devices seen.
proc layout::pair_figures {shapes devices nm_per_unit} {
    foreach key {65/20 66/20} {
        if {![dict exists $shapes $key]} {
            error "layout: no [expr {$key eq {65/20} ? {diffusion} : {poly}}] in the layout"
        }
    }

    # Gate regions from poly over diffusion
    set pieces {}
    foreach poly [dict get $shapes 66/20] {
        foreach diff [dict get $shapes 65/20] {
            if {[overlaps $poly $diff]} { lappend pieces [intersect $poly $diff] }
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
        lappend regions [dict create rects $rects area $area x [expr {$sx / $area}] y [expr {$sy / $area}]]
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
        set tied [expr {[dict get $device gate] in [dict get $device diffusion]}]
        lappend fingers [dict create gate [dict get $device gate] tied $tied diffusion [dict get $device diffusion] \
            x [dict get $region x] y [dict get $region y] area [dict get $region area]]
    }
    if {[llength $fingers] != [llength $regions]} {
        error "layout: [llength $regions] gate regions but [llength $fingers] extracted devices"
    }

    # The source is the one diffusion net that every active finger shares; a
    # dummy has its gate on it, and a finger with its gate on a drain is neither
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
        dict set finger dummy [expr {[dict get $finger tied] && [dict get $finger gate] eq $source}]
        lappend marked $finger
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
    set rows [dict create]
    foreach finger $fingers {
        dict lappend rows [expr {round([dict get $finger y])}] $finger
    }
    set missing 0
    dict for {row members} $rows {
        set members [lsort -command {apply {{a b} {expr {[dict get $a x] < [dict get $b x] ? -1 : [dict get $a x] > [dict get $b x]}}}} $members]
        if {![dict get [lindex $members 0] dummy]} { incr missing }
        if {![dict get [lindex $members end] dummy]} { incr missing }
    }
    return [dict create offset_nm $offset missing_dummies $missing devices [dict keys $sums] fingers [llength $fingers]]
}
