# Guard ring closure

# Licon cuts closer than twice this bridge (nm) count as one loop. Magic's cut
# arrays leave up to 0.4 um at tile joins, and one missing cut in a 0.34 um
# pitch row leaves 0.51 um.
set layout::licon_bridge 220

# Returns {gaps detail} for the ring of one kind (p or n) in a cell's shapes.
proc layout::ring_gaps {shapes kind} {
    variable licon_bridge
    switch -- $kind {
        p { set implant 94/20 }
        n { set implant 93/44 }
        default { error "layout: unknown ring kind '$kind'" }
    }
    set inner [layer $shapes 65/20]
    if {[llength $inner] == 0} {
        error "layout: no device diffusion inside the ring"
    }

    # Cut the tap to its implant, then to the well side it ties
    set wells [layer $shapes 64/20]
    set implanted [clip [layer $shapes 65/44] [layer $shapes $implant]]
    if {$kind eq "n"} {
        set taps [clip $implanted $wells]
    } else {
        set taps [subtract $implanted $wells]
    }

    # Close each ring layer over the cut tap
    set gaps 0
    set detail {}
    foreach {name key} {tap 65/44 licon 66/44 li 67/20 met1 68/20} {
        set rects {}
        if {$name eq "tap"} {
            set rects $taps
        } else {
            foreach rect [layer $shapes $key] {
                foreach tap $taps {
                    if {[overlaps $rect $tap]} {
                        lappend rects [expr {$name eq "licon" ? [grow $rect $licon_bridge] : $rect}]
                        break
                    }
                }
            }
        }
        lassign [enclosure $rects $inner] pieces enclosed
        set count [expr {$enclosed ? 0 : max(1, $pieces)}]
        incr gaps $count
        lappend detail $name $count
    }

    # Count each piece of N+ ring that sticks out of the N-well
    if {$kind eq "n"} {
        set count [llength [groups [subtract $implanted $wells]]]
        incr gaps $count
        lappend detail well $count
    }
    return [list $gaps $detail]
}

proc layout::layer {shapes key} {
    return [expr {[dict exists $shapes $key] ? [dict get $shapes $key] : {}}]
}
