# Tail current mirror

# Draws count output units and one diode-connected reference unit of
# nfet_g5v0d10v5 in one row at (x, y), the lower left corner of the diffusion,
# with the reference at the row's centre, closes the row in a P+ substrate ring
# and labels ibias, tail and vss on metal.
proc numtank::tail_mirror {count width length {x 0} {y 0}} {
    variable rule

    # Check the inputs
    if {![regexp {^[0-9]+$} $count] || [scan $count %d] == 0} {
        fail "unit count '$count' is not a positive integer"
    }
    set count [scan $count %d]
    if {$count % 2} {
        fail "unit count $count is odd; the reference at the centre needs as many units on each side"
    }
    foreach {name value} [list width $width length $length x $x y $y] {
        if {![string is double -strict $value]} {
            fail "mirror $name '$value' is not a number"
        }
    }
    if {$width < [dict get $rule w_min]} {
        fail "finger width $width um is under the thick-oxide minimum of [dict get $rule w_min] um"
    }
    if {$length < [dict get $rule l_min]} {
        fail "gate length $length um is under the thick-oxide minimum of [dict get $rule l_min] um"
    }
    foreach {name value} [list width $width length $length x $x y $y] {
        if {abs([snap $value] - $value) > 1e-9} {
            fail "mirror $name $value um must lie on the [dict get $rule grid] um grid"
        }
    }

    # Fit a via of each bus into each half of the finger
    set gap 0.3
    set inset 0.15
    set via 0.26
    set least [expr {2 * (2 * $inset + $via) + $gap}]
    if {$width < $least - 1e-9} {
        fail "finger width $width um leaves no room for the tail and vss vias (at least [snap $least] um)"
    }
    if {$width > 24} {
        fail "finger width $width um puts the row centre over 15 um from the ring (at most 24 um)"
    }

    # Size both buses for the whole tail current leaving at one end. A band
    # of 3.5 um carries 4.5 mA at under half of the met2 limit of 2.8 mA/um.
    set bus 3.5
    set clear 0.6
    set ring [dict get $rule tap_width]
    set pitch [expr {[dict get $rule strip] + $length}]

    # Draw three rows that share their outer strips, so that the reference
    # sits between two dummies in one piece of diffusion. An order with a
    # dummy inside is refused by the row, and a single reference finger
    # between units would share its drain with one of them.
    set half [expr {$count / 2}]
    set side "D [string repeat {U } $half]D"
    set centre_x [expr {$x + ($half + 2) * $pitch}]
    set right_x [expr {$centre_x + 3 * $pitch}]
    set rows [list \
        [finger_row nfet_g5v0d10v5 $width $length $side $x $y {D}] \
        [finger_row nfet_g5v0d10v5 $width $length "D R D" $centre_x $y {D}] \
        [finger_row nfet_g5v0d10v5 $width $length $side $right_x $y {D}]]
    set dx0 [lindex [dict get [lindex $rows 0] diff] 0]
    set dx1 [lindex [dict get [lindex $rows 2] diff] 2]
    set top [expr {$y + $width}]
    set middle [expr {$y + $width / 2.0}]
    lassign [dict get [lindex $rows 0] pad_top] ty0 ty1
    lassign [dict get [lindex $rows 0] pad_bottom] by0 by1

    # Collect the strips once each, left to right
    set strips [dict create]
    foreach row $rows {
        foreach strip [dict get $row strips] {
            lassign $strip s0 s1 role
            if {![dict exists $strips $s0] || $role ne "T"} {
                dict set strips $s0 $strip
            }
        }
    }
    set strips [lmap key [lsort -real [dict keys $strips]] {dict get $strips $key}]

    # Find the reference gate and its drain strip
    set reference [lindex [dict get [lindex $rows 1] gates] 1 1]
    foreach strip $strips {
        if {[lindex $strip 2] eq "R"} { set reference_drain $strip }
    }

    # Place the ring and the two buses
    set tail_y0 [expr {$middle + $gap / 2.0}]
    set tail_y1 [expr {max($ty1 + $clear, $tail_y0 + $bus)}]
    set vss_y1 [expr {$middle - $gap / 2.0}]
    set ex0 [expr {$dx0 - $clear - $ring}]
    set ex1 [expr {$dx1 + $clear + $ring}]
    set ey0 [expr {min($by0 - $clear - $ring, $vss_y1 - $bus)}]
    set ey1 [expr {$tail_y1 + $ring}]
    set substrate [guard_ring p $ex0 $ey0 $ex1 $ey1]

    # Join every active gate on metal 1 under the row
    set centres {}
    foreach row $rows {
        foreach gate [dict get $row gates] {
            if {[lindex $gate 0] ne "D"} { lappend centres [lindex $gate 1] }
        }
    }
    set g0 [expr {[tcl::mathfunc::min {*}$centres] - 0.115}]
    set g1 [expr {[tcl::mathfunc::max {*}$centres] + 0.115}]
    rect metal1 $g0 $by0 $g1 $by1

    # Tie the reference drain down onto the gate bus
    lassign $reference_drain r0 r1
    rect metal1 $r0 $by0 $r1 $y

    # Lift the gate bus to metal 3 at the reference gate
    set gate_y [expr {($by0 + $by1) / 2.0}]
    set pad 0.19
    via_stack via1 [expr {$reference - 0.13}] [expr {$gate_y - 0.13}] [expr {$reference + 0.13}] [expr {$gate_y + 0.13}]
    via_stack via2 [expr {$reference - 0.14}] [expr {$gate_y - 0.14}] [expr {$reference + 0.14}] [expr {$gate_y + 0.14}]
    rect metal3 [expr {$reference - $pad}] $ey0 [expr {$reference + $pad}] [expr {$gate_y + $pad}]

    # Clear the lift by 0.28 um in the vss band. Met2 wider than 3 um needs
    # that much space to other met2, and the rule table's 0.14 um is for
    # narrow wires.
    set hole [expr {$pad + 0.28}]

    # Draw the vss band over the lower half of the row and the south ring side, around the hole
    set h0 [expr {$reference - $hole}]
    set h1 [expr {$reference + $hole}]
    rect metal2 $ex0 $ey0 $h0 $vss_y1
    rect metal2 $h1 $ey0 $ex1 $vss_y1
    rect metal2 $h0 $ey0 $h1 [expr {$gate_y - $hole}]
    rect metal2 $h0 [expr {$gate_y + $hole}] $h1 $vss_y1
    via_stack via1 [expr {$ex0 + $ring}] [expr {$ey0 + ($ring - $via) / 2.0}] [expr {$ex1 - $ring}] [expr {$ey0 + ($ring + $via) / 2.0}]

    # Draw the tail band over the upper half of the row and above it
    rect metal2 $dx0 $tail_y0 $dx1 $tail_y1

    # Drop unit drains onto the tail band, sources and dummy strips onto the vss band
    set drains 0
    set grounds 0
    foreach strip $strips {
        lassign $strip s0 s1 role
        set centre [expr {($s0 + $s1) / 2.0}]
        switch -- $role {
            U {
                via_stack via1 [expr {$centre - 0.13}] [expr {$tail_y0 + $inset}] [expr {$centre + 0.13}] [expr {$top - $inset}]
                incr drains
            }
            R {}
            default {
                via_stack via1 [expr {$centre - 0.13}] [expr {$y + $inset}] [expr {$centre + 0.13}] [expr {$vss_y1 - $inset}]
                incr grounds
            }
        }
    }

    # Label the ports on metal
    set ports [list \
        ibias metal3 $reference [expr {$ey0 + 0.2}] \
        tail metal2 $reference [expr {($tail_y0 + $tail_y1) / 2.0}] \
        vss metal2 [expr {$ex0 + 0.2}] [expr {$ey0 + 0.2}]]
    set index 0
    foreach {port layer lx ly} $ports {
        box values [snap $lx]um [snap $ly]um [snap $lx]um [snap $ly]um
        label $port c $layer
        port $port make [incr index]
    }

    return [dict create count $count width $width length $length pitch [snap $pitch] \
        rows $rows strips $strips reference [snap $reference] centre [snap [expr {($dx0 + $dx1) / 2.0}]] \
        drains $drains grounds $grounds \
        bands [dict create tail [list [snap $dx0] [snap $tail_y0] [snap $dx1] [snap $tail_y1]] \
            vss [list [snap $ex0] [snap $ey0] [snap $ex1] [snap $vss_y1]]] \
        ring [dict get $substrate outer] bbox [list [snap $ex0] [snap $ey0] [snap $ex1] [snap $ey1]]]
}
