# Centroid and dummies of a matched pair

# Takes a cell's shapes (nm) and its extracted devices (Magic units, nm_per_unit
# nm each) and returns a dict of offset_nm, missing_dummies and the devices seen.
proc layout::pair_figures {shapes devices nm_per_unit} {
    set found [fingers $shapes $devices $nm_per_unit]
    set fingers [dict get $found fingers]
    set ends [dict get $found ends]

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
    set shared [shared_nets [lmap finger $fingers {expr {[dict get $finger tied] ? [continue] : $finger}}]]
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

# Diffusion nets that every finger of a list shares
proc layout::shared_nets {fingers} {
    if {[llength $fingers] == 0} { return {} }
    set shared [lsort -unique [dict get [lindex $fingers 0] diffusion]]
    foreach finger [lrange $fingers 1 end] {
        set nets [dict get $finger diffusion]
        set shared [lmap net $shared {expr {$net in $nets ? $net : [continue]}}]
    }
    return $shared
}
