# Cross-coupled pair with guard rings

# Draws device A and device B of a cross-coupled pair in one common-centroid row
# at (x, y), wires drain A to gate B and drain B to gate A, closes the row in its
# guard rings and labels the ports on metal. The NMOS pair sits in a P+ ring;
# the PMOS pair sits in an N-well with an N+ ring inside and a P+ ring outside.
proc numtank::cross_pair {kind width length order {x 0} {y 0}} {
    variable rule
    device $kind
    foreach {name value} [list width $width length $length x $x y $y] {
        if {![string is double -strict $value]} {
            fail "pair $name '$value' is not a number"
        }
    }
    centroid_check $order

    # Three met2 buses share the row height, and every diffusion point stays within latch-up reach of the ring
    set gap 0.3
    set bus [expr {($width - 2 * $gap) / 3.0}]
    if {$bus < 0.5} {
        fail "finger width $width um leaves no room for the source and drain buses (at least 2.1 um)"
    }
    if {$width > 24} {
        fail "finger width $width um puts the row centre over 15 um from the ring (at most 24 um)"
    }

    # Row of fingers
    set row [finger_row $kind $width $length $order $x $y {A D}]
    lassign [dict get $row diff] dx0 dy0 dx1 dy1
    lassign [dict get $row pad_top] ty0 ty1
    lassign [dict get $row pad_bottom] by0 by1

    # Gate buses on metal 1, A above the row and B below
    foreach letter {A B} band [list [list $ty0 $ty1] [list $by0 $by1]] {
        set centres {}
        foreach gate [dict get $row gates] {
            if {[lindex $gate 0] eq $letter} { lappend centres [lindex $gate 1] }
        }
        set g0 [expr {[tcl::mathfunc::min {*}$centres] - 0.115}]
        set g1 [expr {[tcl::mathfunc::max {*}$centres] + 0.115}]
        rect metal1 $g0 [lindex $band 0] $g1 [lindex $band 1]
        dict set gatebus $letter [list $g0 $g1]
    }

    # Drain and source buses on metal 2
    set bands [dict create \
        A [list $by0 [expr {$y + $bus}]] \
        S [list [expr {$y + $bus + $gap}] [expr {$y + 2 * $bus + $gap}]] \
        B [list [expr {$y + 2 * $bus + 2 * $gap}] $ty1]]
    dict for {net band} $bands {
        rect metal2 $dx0 [lindex $band 0] $dx1 [lindex $band 1]
    }
    foreach strip [dict get $row strips] {
        lassign $strip s0 s1 role
        set net [expr {$role eq "T" ? "S" : $role}]
        lassign [dict get $bands $net] b0 b1
        set centre [expr {($s0 + $s1) / 2.0}]
        via_stack via1 [expr {$centre - 0.13}] [expr {max($b0, $y) + 0.15}] [expr {$centre + 0.13}] [expr {min($b1, $dy1) - 0.15}]
    }

    # Cross-coupling: drain A down onto gate bus B, drain B up onto gate bus A
    foreach letter {B A} band [list [list $by0 $by1] [list $ty0 $ty1]] {
        lassign [dict get $gatebus $letter] g0 g1
        set middle [expr {([lindex $band 0] + [lindex $band 1]) / 2.0}]
        via_stack via1 [expr {$g0 + 0.1}] [expr {$middle - 0.13}] [expr {$g1 - 0.1}] [expr {$middle + 0.13}]
    }

    # Guard rings
    set clear 0.6
    set width_ring [dict get $rule tap_width]
    set ex0 [expr {$dx0 - $clear - $width_ring}]
    set ex1 [expr {$dx1 + $clear + $width_ring}]
    set ey0 [expr {$by0 - $clear - $width_ring}]
    set ey1 [expr {$ty1 + $clear + $width_ring}]
    set rings {}
    if {$kind eq "nfet_g5v0d10v5"} {
        lappend rings [guard_ring p $ex0 $ey0 $ex1 $ey1]
        set ports [list outp A outn B tail S vss ring]
    } else {
        set inner [guard_ring n $ex0 $ey0 $ex1 $ey1]
        lappend rings $inner
        set spread [expr {0.8 + $width_ring}]
        lappend rings [guard_ring p [expr {$ex0 - $spread}] [expr {$ey0 - $spread}] [expr {$ex1 + $spread}] [expr {$ey1 + $spread}]]

        # Source bus onto the well ring
        lassign [dict get $bands S] s0 s1
        rect metal2 $ex0 $s0 $ex1 $s1
        foreach edge [list $ex0 [expr {$ex1 - $width_ring}]] {
            set centre [expr {$edge + $width_ring / 2.0}]
            via_stack via1 [expr {$centre - 0.13}] [expr {$s0 + 0.15}] [expr {$centre + 0.13}] [expr {$s1 - 0.15}]
        }
        set ports [list outp A outn B vdd S vss ring]
    }

    # Port labels on metal
    set index 0
    foreach {port net} $ports {
        if {$net eq "ring"} {
            lassign [dict get [lindex $rings end] outer] r0 r1 r2 r3
            set lx [expr {($r0 + $r2) / 2.0}]
            set ly [expr {$r1 + 0.05}]
            set layer metal1
        } else {
            lassign [dict get $bands $net] b0 b1
            set lx [lindex [dict get $row gates] 1 1]
            set ly [expr {(max($b0, $y) + min($b1, $dy1)) / 2.0}]
            set layer metal2
        }
        box values [snap $lx]um [snap $ly]um [snap $lx]um [snap $ly]um
        label $port c $layer
        port $port make [incr index]
    }

    lassign [dict get [lindex $rings end] outer] r0 r1 r2 r3
    return [dict create row $row rings $rings bands $bands ports $ports bbox [list $r0 $r1 $r2 $r3]]
}
