# Thick-oxide inverter

# Draws one inverter whose lower left corner is (x, y), with the nfet in its P+
# ring and the pfet in its N+ ring and N-well side by side, the nfet on the left
# unless -mirror is 1. Both gates are contacted below their rows and joined on
# metal 2, both drains face each other and are joined on metal 2 across the
# rows, and each source is bridged on metal 1 to the outer side of its ring.
proc numtank::inverter {pwidth nwidth length args} {
    variable rule

    # Read options
    set options [options inverter {-x 0 -y 0 -mirror 0} $args]
    set x [dict get $options -x]
    set y [dict get $options -y]
    set mirror [dict get $options -mirror]

    # Check every value before painting
    foreach {name value} [list "pfet width" $pwidth "nfet width" $nwidth length $length x $x y $y] {
        if {![string is double -strict $value]} {
            fail "inverter $name '$value' is not a number"
        }
    }
    if {$mirror ni {0 1}} {
        fail "inverter -mirror '$mirror' is not 0 or 1"
    }
    foreach {name value} [list pfet $pwidth nfet $nwidth] {
        if {$value < [dict get $rule w_min]} {
            fail "inverter $name width $value um is under the thick-oxide minimum of [dict get $rule w_min] um"
        }
    }
    if {$length < [dict get $rule l_min]} {
        fail "inverter gate length $length um is under the thick-oxide minimum of [dict get $rule l_min] um"
    }
    foreach value [list $pwidth $nwidth $length] {
        if {abs([snap $value] - $value) > 1e-9} {
            fail "inverter size $value um must lie on the [dict get $rule grid] um grid"
        }
    }

    # Size the rings around one-finger rows with aligned diffusion bottoms
    set ring [dict get $rule tap_width]
    set clear 0.6
    set pad [expr {[dict get $rule poly_pad_gap] + [dict get $rule cut] + [dict get $rule poly_pad_over]}]
    set well [dict get $rule nwell_over_tap]
    set side [expr {$ring + $clear}]
    set ring_width [expr {2 * [dict get $rule strip] + $length + 2 * $side}]
    set gap [dict get $rule pdiff_to_ptap]
    set base [expr {$y + $well}]
    set diff_y [expr {$base + $side + $pad}]
    if {$mirror} {
        set px [expr {$x + $well}]
        set nx [expr {$px + $ring_width + $gap}]
        set right [expr {$nx + $ring_width}]
    } else {
        set nx $x
        set px [expr {$nx + $ring_width + $gap}]
        set right [expr {$px + $ring_width + $well}]
    }

    # Draw rows and rings
    set nrow [finger_row nfet_g5v0d10v5 $nwidth $length A [expr {$nx + $side}] $diff_y {}]
    set prow [finger_row pfet_g5v0d10v5 $pwidth $length A [expr {$px + $side}] $diff_y {}]
    set nring [guard_ring p $nx $base [expr {$nx + $ring_width}] [expr {$diff_y + $nwidth + $pad + $side}]]
    set pring [guard_ring n $px $base [expr {$px + $ring_width}] [expr {$diff_y + $pwidth + $pad + $side}]]

    # Bridge each source to the outer side of its ring
    set inner [expr {$mirror ? 0 : 1}]
    set outer [expr {1 - $inner}]
    foreach row [list $nrow $prow] box [list [list $nx $nwidth] [list $px $pwidth]] index [list $outer $inner] {
        lassign $box r0 width
        lassign [lindex [dict get $row strips] $index] s0 s1
        if {$s0 < $r0 + $ring_width / 2.0} {
            rect metal1 [expr {$r0 + $ring}] $diff_y $s1 [expr {$diff_y + $width}]
        } else {
            rect metal1 $s0 $diff_y [expr {$r0 + $ring_width - $ring}] [expr {$diff_y + $width}]
        }
    }

    # Join both gate pads on one metal 2 bar
    lassign [dict get $nrow pad_bottom] g0 g1
    set gate_y [expr {($g0 + $g1) / 2.0}]
    set ngate [lindex [dict get $nrow gates] 0 1]
    set pgate [lindex [dict get $prow gates] 0 1]
    foreach centre [list $ngate $pgate] {
        via_stack via1 [expr {$centre - 0.13}] [expr {$gate_y - 0.13}] [expr {$centre + 0.13}] [expr {$gate_y + 0.13}]
    }
    set in [list [snap [expr {min($ngate, $pgate) - 0.16}]] [snap [expr {$gate_y - 0.16}]] \
        [snap [expr {max($ngate, $pgate) + 0.16}]] [snap [expr {$gate_y + 0.16}]]]
    rect metal2 {*}$in

    # Join both drains on one metal 2 bar at the narrower row's middle
    set out_y [expr {$diff_y + min($nwidth, $pwidth) / 2.0}]
    set drains {}
    foreach row [list $nrow $prow] index [list $inner $outer] {
        lassign [lindex [dict get $row strips] $index] s0 s1
        set centre [expr {($s0 + $s1) / 2.0}]
        via_stack via1 [expr {$centre - 0.13}] [expr {$out_y - 0.13}] [expr {$centre + 0.13}] [expr {$out_y + 0.13}]
        lappend drains $centre
    }
    set out [list [snap [expr {[tcl::mathfunc::min {*}$drains] - 0.16}]] [snap [expr {$out_y - 0.16}]] \
        [snap [expr {[tcl::mathfunc::max {*}$drains] + 0.16}]] [snap [expr {$out_y + 0.16}]]]
    rect metal2 {*}$out

    # Return the pins, the supplies on the rings' south sides
    lassign [dict get $nring outer] r0 r1 r2 r3
    lassign [dict get $pring outer] q0 q1 q2 q3
    set vss [list [snap $r0] [snap $r1] [snap $r2] [snap [expr {$r1 + $ring}]]]
    set vdd [list [snap $q0] [snap $q1] [snap $q2] [snap [expr {$q1 + $ring}]]]
    set bbox [list [snap $x] [snap $y] [snap $right] [snap [expr {max($r3, $q3 + $well)}]]]
    return [dict create in $in out $out vdd $vdd vss $vss bbox $bbox \
        layers {in metal2 out metal2 vdd metal1 vss metal1} nrow $nrow prow $prow \
        nring [list [snap $r0] [snap $r1] [snap $r2] [snap $r3]] pring [list [snap $q0] [snap $q1] [snap $q2] [snap $q3]]]
}
