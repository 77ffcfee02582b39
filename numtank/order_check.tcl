# Finger order and diffusion roles

# Returns one role a strip for the n + 1 diffusion strips of an n-finger row:
# S for the shared source, the device letter for a drain, and T for an outer
# dummy strip, which is tied to the source.
proc numtank::order_check {order} {
    set fingers [split [string trim [regsub -all {\s+} $order " "]] " "]
    if {[llength $fingers] == 0 || [lindex $fingers 0] eq ""} {
        fail "empty finger order"
    }
    foreach letter $fingers {
        if {![regexp {^[A-Z]$} $letter]} {
            fail "finger '$letter' in order '$order' is not one capital letter"
        }
    }

    # Dummies only at the row ends
    set first 0
    while {$first < [llength $fingers] && [lindex $fingers $first] eq "D"} { incr first }
    set last [expr {[llength $fingers] - 1}]
    while {$last >= 0 && [lindex $fingers $last] eq "D"} { incr last -1 }
    if {$first > $last} {
        fail "order '$order' has no active finger"
    }
    if {"D" in [lrange $fingers $first $last]} {
        fail "order '$order' has a dummy inside the row; dummies belong at the ends"
    }

    # A change of device must fall on a source strip, so every change has one parity
    set changes {}
    for {set i [expr {$first + 1}]} {$i <= $last} {incr i} {
        if {[lindex $fingers $i] ne [lindex $fingers $i-1]} { lappend changes $i }
    }
    set phase [expr {$first % 2}]
    if {[llength $changes] > 0} {
        set phase [expr {[lindex $changes 0] % 2}]
        foreach strip $changes {
            if {$strip % 2 != $phase} {
                fail "order '$order' cannot share diffusion: the device changes at strips [join $changes {, }], which are not all sources"
            }
        }
    }

    # Roles of the strips
    set roles {}
    set count [llength $fingers]
    for {set strip 0} {$strip <= $count} {incr strip} {
        if {$strip < $first || $strip > $last + 1} {
            lappend roles T
        } elseif {$strip % 2 == $phase} {
            lappend roles S
        } elseif {$strip == $first} {
            lappend roles [lindex $fingers $first]
        } else {
            lappend roles [lindex $fingers $strip-1]
        }
    }
    return [list $fingers $roles]
}
