# Guard ring closure

# Licon cuts closer than twice this bridge (nm) count as one loop. Magic's cut
# arrays leave up to 0.4 um at tile joins, and one missing cut in a 0.34 um
# pitch row leaves 0.51 um.
set layout::licon_bridge 220

# Returns {gaps detail} for the ring of one kind (p or n) in a cell's shapes,
# around all device diffusion of the cell.
proc layout::ring_gaps {shapes kind} {
    set inner [layer $shapes 65/20]
    if {[llength $inner] == 0} {
        error "layout: no device diffusion inside the ring"
    }
    lassign [ring_cut $shapes $kind [layer $shapes 65/44]] implanted taps
    return [ring_layers $shapes $kind $implanted $taps $inner]
}

# Cuts tap rectangles to the implant of one kind, then to the well side it
# ties, and returns {implanted taps}
proc layout::ring_cut {shapes kind tap} {
    switch -- $kind {
        p { set implant 94/20 }
        n { set implant 93/44 }
        default { error "layout: unknown ring kind '$kind'" }
    }
    set wells [layer $shapes 64/20]
    set implanted [clip $tap [layer $shapes $implant]]
    if {$kind eq "n"} {
        set taps [clip $implanted $wells]
    } else {
        set taps [subtract $implanted $wells]
    }
    return [list $implanted $taps]
}

# Returns {gaps detail} for one ring's layers over its cut tap around the
# inner rectangles
proc layout::ring_layers {shapes kind implanted taps inner} {
    variable licon_bridge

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
        set count [llength [groups [subtract $implanted [layer $shapes 64/20]]]]
        incr gaps $count
        lappend detail well $count
    }
    return [list $gaps $detail]
}

# Measures every ring of a cell around its rows (from layout::row_figures) and
# returns {gaps lines}. A ring is one connected piece of tap that carries the
# implant of its kind, and it holds each row whose box lies inside its own. An
# nfet row must lie in a P+ ring and a pfet row in an N+ ring, and a row
# without one counts one gap a ring layer, as a missing ring does.
proc layout::cell_rings {shapes rows} {
    set tap [layer $shapes 65/44]
    set gaps 0
    set lines {}
    foreach kind {p n} guarded {n p} {
        set held [lrepeat [llength $rows] 0]
        foreach members [groups $tap] {
            set piece [lmap index $members {lindex $tap $index}]
            lassign [ring_cut $shapes $kind $piece] implanted taps
            if {[llength $implanted] == 0} { continue }
            set box [bounds $piece]
            set where [place $box]

            # Gather the rows inside the ring's box
            lassign $box b0 c0 b1 c1
            set inner {}
            set count 0
            set index 0
            foreach row $rows {
                lassign [dict get $row box] x0 y0 x1 y1
                if {$x0 >= $b0 && $y0 >= $c0 && $x1 <= $b1 && $y1 <= $c1} {
                    lappend inner {*}[dict get $row rects]
                    incr count
                    if {[dict get $row type] eq $guarded} { lset held $index 1 }
                }
                incr index
            }
            if {$count == 0} {
                lappend lines "$kind tap $where: around no row, not a ring"
                continue
            }
            lassign [ring_layers $shapes $kind $implanted $taps $inner] found detail
            incr gaps $found
            lappend lines "$kind ring $where around $count row[expr {$count > 1 ? {s} : {}}]: [join $detail { }]"
        }

        # Count the rows that no ring of their kind holds
        foreach row $rows flag $held {
            if {[dict get $row type] ne $guarded || $flag} { continue }
            incr gaps 4
            lappend lines "[expr {$guarded eq {n} ? {nfet} : {pfet}}] row [place [dict get $row box]]: in no $kind ring, 4 gaps"
        }
    }
    return [list $gaps $lines]
}

proc layout::layer {shapes key} {
    return [expr {[dict exists $shapes $key] ? [dict get $shapes $key] : {}}]
}
