# Common-centroid order of a matched pair

proc numtank::centroid_check {order} {
    lassign [order_check $order] fingers roles
    set letters [lsort -unique $fingers]
    if {$letters ne {A B D}} {
        fail "pair order '$order' must hold devices A and B with dummies D, found [join $letters {, }]"
    }
    if {[lindex $fingers 0] ne "D" || [lindex $fingers end] ne "D"
        || [lindex $fingers 1] eq "D" || [lindex $fingers end-1] eq "D"} {
        fail "pair order '$order' needs exactly one dummy at each row end"
    }
    set count {A 0 B 0}
    set sum {A 0 B 0}
    set position 0
    foreach letter $fingers {
        if {$letter ne "D"} {
            dict incr count $letter
            dict incr sum $letter $position
        }
        incr position
    }
    if {[dict get $count A] != [dict get $count B]} {
        fail "pair order '$order' has [dict get $count A] A and [dict get $count B] B fingers; a pair needs equal counts"
    }
    if {[dict get $count A] % 2} {
        fail "pair order '$order' has an odd finger count per device, which cannot be common-centroid"
    }
    if {[dict get $sum A] != [dict get $sum B]} {
        fail "pair order '$order' is not common-centroid (finger positions sum to [dict get $sum A] for A and [dict get $sum B] for B)"
    }
    return [list $fingers $roles]
}
