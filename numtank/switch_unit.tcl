# Switched-capacitor unit

# Draws one bank unit with its vertical axis at x and its bottom edge at y. The
# outp MIM is on the left and the outn MIM on the right. On the axis are the
# series switch row and its two shunts in one P+ ring, with a bias resistor on
# each side of the ring and the two-inverter driver below it. The switch's a strips collect
# on a bus under the row that leaves for the left plate and its b strips on a
# bus over the row that leaves for the right plate, so no a wire crosses a b
# wire. Supplies and the select line run on a met4 spine along the axis, one
# track a band, and -through adds the tracks of the units stacked above.
proc numtank::switch_unit {side args} {
    variable rule
    variable mim_rule

    # Read options
    set options [options {switch unit} {-x 0 -y 0 -track 0 -through {} -labels 1} $args]
    set x [dict get $options -x]
    set y [dict get $options -y]
    set track [dict get $options -track]
    set through [dict get $options -through]
    set labels [dict get $options -labels]

    # Check the options
    grid_check {switch unit} [list side $side x $x y $y]
    foreach value [concat [list $track] $through] {
        if {$value ni {0 1 2 3}} {
            fail "switch unit track '$value' is not one of 0, 1, 2, 3"
        }
    }
    if {$track in $through || [llength [lsort -unique $through]] != [llength $through]} {
        fail "switch unit tracks '$through' repeat a track or hold the unit's own track $track"
    }
    if {$labels ni {0 1}} {
        fail "switch unit -labels '$labels' is not 0 or 1"
    }

    # Fix the circuit's sizes in um
    set length 0.5
    set width 20
    set fingers 20
    set shunt_width 5
    set resistor_length 20

    # Set the layout's own spacings in um
    set strip [dict get $rule strip]
    set ring [dict get $rule tap_width]
    set pitch [expr {$strip + $length}]
    set clear 0.6
    set bus 3.0
    set bus_gap 0.5
    set pad_gap 0.72
    set shunt_gap 0.8
    set stripe 0.25
    set zone 1.5
    set selb_height 0.6
    set selb_gap 0.6
    set track_pitch 1.0
    set track_half 0.3
    set keepout 1.0
    set resistor_width 0.35
    set capm_to_metal3 1.34
    set over [dict get $mim_rule m3_over_capm]

    # Bound the plate side by the kit and by the bias line's spacing
    set below [expr {$selb_gap + $ring + $bus_gap + $bus + $pad_gap}]
    set greatest [expr {2 * ($width / 2.0 + $below - $capm_to_metal3)}]
    set least [dict get $mim_rule least_side]
    if {$side < $least} {
        fail "switch unit side $side um is under the kit's least MIM side of $least um"
    }
    if {$side > $greatest + 1e-9} {
        fail "switch unit side $side um puts the plate within $capm_to_metal3 um of the bias line (at most [snap $greatest] um)"
    }
    if {abs([snap [expr {$side / 2.0}]] - $side / 2.0) > 1e-9} {
        fail "switch unit side $side um must be an even number of grid steps, so that the plate centres on the row"
    }

    # Place the spine tracks for vss, bands 0 to 3 and vdd
    set spine [dict create vss [expr {$x - 2.5 * $track_pitch}] vdd [expr {$x + 2.5 * $track_pitch}]]
    foreach index {0 1 2 3} {
        dict set spine $index [expr {$x + ($index - 1.5) * $track_pitch}]
    }

    # Lay a via stack from one metal up to another, centred on a box
    set stack {{from to x0 y0 x1 y1} {
        set metals {metal1 metal2 metal3 metal4}
        set vias {via1 via2 via3}
        set least {0.26 0.28 0.32}
        set pad 0.25
        set cx [expr {($x0 + $x1) / 2.0}]
        set cy [expr {($y0 + $y1) / 2.0}]
        for {set level $from} {$level < $to} {incr level} {
            set hx [expr {max(($x1 - $x0) / 2.0, [lindex $least $level-1] / 2.0)}]
            set hy [expr {max(($y1 - $y0) / 2.0, [lindex $least $level-1] / 2.0)}]
            set px [expr {max($hx + 0.06, $pad)}]
            set py [expr {max($hy + 0.06, $pad)}]
            foreach metal [lrange $metals $level-1 $level] {
                numtank::rect $metal [expr {$cx - $px}] [expr {$cy - $py}] [expr {$cx + $px}] [expr {$cy + $py}]
            }
            numtank::rect [lindex $vias $level-1] [expr {$cx - $hx}] [expr {$cy - $hy}] [expr {$cx + $hx}] [expr {$cy + $hy}]
        }
    }}

    # Draw the driver as two inverters whose pfet rings share one side on the axis
    set ring_width [expr {2 * $strip + $length + 2 * ($ring + $clear)}]
    set driver_y [expr {$y + $zone}]
    set first_x [expr {$x + $ring / 2.0 - 2 * $ring_width - [dict get $rule pdiff_to_ptap]}]
    set first [inverter 4 2 $length -x $first_x -y $driver_y]
    lassign [dict get $first pring] p0 p1 p2 p3
    set second [inverter 8 4 $length -x [expr {$p2 - $ring - [dict get $rule nwell_over_tap]}] -y $driver_y -mirror 1]
    set driver_top [expr {max([lindex [dict get $first bbox] 3], [lindex [dict get $second bbox] 3])}]

    # Run the select line from the first input down to the unit's own track
    lassign [dict get $first in] i0 i1 i2 i3
    set tap_x [expr {$i2 - 0.3}]
    set jog_y [expr {$y + $zone / 2.0}]
    rect metal2 [expr {$tap_x - 0.15}] [expr {$jog_y - 0.2}] [expr {$tap_x + 0.15}] $i3
    apply $stack 2 3 [expr {$tap_x - 0.1}] [expr {$jog_y - 0.14}] [expr {$tap_x + 0.1}] [expr {$jog_y + 0.14}]
    set own [dict get $spine $track]
    rect metal3 [expr {min($tap_x, $own) - 0.25}] [expr {$jog_y - 0.3}] [expr {max($tap_x, $own) + 0.25}] [expr {$jog_y + 0.3}]
    apply $stack 3 4 [expr {$own - 0.16}] [expr {$jog_y - 0.16}] [expr {$own + 0.16}] [expr {$jog_y + 0.16}]
    rect metal4 [expr {$own - $track_half}] $y [expr {$own + $track_half}] [expr {$jog_y + 0.3}]

    # Tie the shared pfet ring side to the vdd track
    lassign [dict get $second pring] q0 q1 q2 q3
    set vdd_x [dict get $spine vdd]
    apply $stack 1 4 [expr {$vdd_x - 0.1}] [expr {$q3 - $ring / 2.0 - 0.1}] [expr {$vdd_x + 0.1}] [expr {$q3 - $ring / 2.0 + 0.1}]

    # Stack the bias line, the ring, the a bus, the row and the b bus upwards
    set selb_y0 [expr {$driver_top + 0.1}]
    set selb_y1 [expr {$selb_y0 + $selb_height}]
    set ring_y0 [expr {$selb_y1 + $selb_gap}]
    set abus_y0 [expr {$ring_y0 + $ring + $bus_gap}]
    set abus_y1 [expr {$abus_y0 + $bus}]
    set row_y [expr {$abus_y1 + $pad_gap}]
    set bbus_y0 [expr {$row_y + $width + $pad_gap}]
    set bbus_y1 [expr {$bbus_y0 + $bus}]
    set ring_y1 [expr {$bbus_y1 + $bus_gap + $ring}]
    set row_length [expr {($fingers + 2) * $pitch + $strip}]
    set row_x0 [expr {$x - $row_length / 2.0}]
    set row_x1 [expr {$x + $row_length / 2.0}]
    set shunt_length [expr {2 * $strip + $length}]
    set ring_x0 [expr {$row_x0 - $shunt_gap - $shunt_length - $clear - $ring}]
    set ring_x1 [expr {$row_x1 + $shunt_gap + $shunt_length + $clear + $ring}]

    # Draw the switch row with end dummies, the two shunts and their ring
    set order "D [string repeat {A } $fingers]D"
    set row [finger_row nfet_g5v0d10v5 $width $length $order $row_x0 $row_y {}]
    set shunt_a [finger_row nfet_g5v0d10v5 $shunt_width $length A [expr {$row_x0 - $shunt_gap - $shunt_length}] $row_y {}]
    set shunt_b [finger_row nfet_g5v0d10v5 $shunt_width $length A [expr {$row_x1 + $shunt_gap}] $row_y {}]
    set switch_ring [guard_ring p $ring_x0 $ring_y0 $ring_x1 $ring_y1]

    # Tie the dummies' outer strips to a ground line over the row. Each dummy
    # hangs from a to vss, because a dummy shorted to a gives Magic's netlist
    # the whole of a's junction area a second time.
    set ground_y0 [expr {$row_y + $width + 0.3}]
    set ground_y1 [expr {$ground_y0 + 0.3}]
    rect metal1 [expr {$ring_x0 + $ring}] $ground_y0 [expr {$ring_x1 - $ring}] $ground_y1

    # Join all gates on a bus under the row
    lassign [dict get $row pad_bottom] g0 g1
    set gate_a [lindex [dict get $shunt_a gates] 0 1]
    set gate_b [lindex [dict get $shunt_b gates] 0 1]
    rect metal1 [expr {$gate_a - 0.115}] $g0 [expr {$gate_b + 0.115}] $g1

    # Strap a strips down to the a bus and b strips up to the b bus. Each
    # strip is strapped on metal 2 over only the half nearer its bus, because
    # straps side by side over the whole row add 29 fF between a and b, while
    # the other half's metal 1 adds only about 0.04 ohm a net.
    set a_right $row_x0
    set b_left $row_x1
    set middle [expr {$row_y + $width / 2.0}]
    foreach strip_box [dict get $row strips] {
        lassign $strip_box s0 s1 role
        set centre [expr {($s0 + $s1) / 2.0}]
        if {$role eq "T"} {
            rect metal1 $s0 [expr {$row_y + $width - 0.5}] $s1 $ground_y1
        } elseif {$role eq "A"} {
            via_stack via1 [expr {$centre - 0.13}] [expr {$middle + 0.15}] [expr {$centre + 0.13}] [expr {$row_y + $width - 0.15}]
            rect metal2 [expr {$centre - $stripe}] $middle [expr {$centre + $stripe}] $bbus_y0
            set b_left [expr {min($b_left, $centre - $stripe)}]
        } else {
            via_stack via1 [expr {$centre - 0.13}] [expr {$row_y + 0.15}] [expr {$centre + 0.13}] [expr {$middle - 0.15}]
            rect metal2 [expr {$centre - $stripe}] $abus_y1 [expr {$centre + $stripe}] $middle
            set a_right [expr {max($a_right, $centre + $stripe)}]
        }
    }

    # Wire shunt a's source onto the ring and its drain down to the a bus
    lassign [lindex [dict get $shunt_a strips] 0] s0 s1
    rect metal1 [expr {$ring_x0 + $ring}] $row_y $s1 [expr {$row_y + $shunt_width}]
    lassign [lindex [dict get $shunt_a strips] 1] s0 s1
    set centre [expr {($s0 + $s1) / 2.0}]
    via_stack via1 [expr {$centre - 0.13}] [expr {$row_y + 0.15}] [expr {$centre + 0.13}] [expr {$row_y + $shunt_width - 0.15}]
    rect metal2 [expr {$centre - $stripe}] $abus_y1 [expr {$centre + $stripe}] [expr {$row_y + $shunt_width}]

    # Wire shunt b's source onto the ring and its drain out on met3
    lassign [lindex [dict get $shunt_b strips] 1] s0 s1
    rect metal1 $s0 $row_y [expr {$ring_x1 - $ring}] [expr {$row_y + $shunt_width}]
    lassign [lindex [dict get $shunt_b strips] 0] s0 s1
    set bridge_x [expr {($s0 + $s1) / 2.0 - $stripe}]
    set bridge_y0 [expr {$row_y + 1.0}]
    set bridge_y1 [expr {$row_y + $shunt_width - 1.0}]
    via_stack via1 [expr {$bridge_x + $stripe - 0.13}] [expr {$row_y + 0.15}] [expr {$bridge_x + $stripe + 0.13}] [expr {$row_y + $shunt_width - 0.15}]
    rect metal2 $bridge_x $row_y [expr {$bridge_x + 2 * $stripe}] [expr {$row_y + $shunt_width}]
    rect via2 [expr {$bridge_x + $stripe - 0.14}] [expr {$bridge_y0 + 0.1}] [expr {$bridge_x + $stripe + 0.14}] [expr {$bridge_y1 - 0.1}]

    # Place the MIMs beyond the resistor columns, centred on the row
    set inner [expr {$ring_x1 - $x + $keepout + $resistor_width + 0.45}]
    set centre_y [expr {$row_y + $width / 2.0}]
    set plate_y [expr {$centre_y - $side / 2.0}]
    set left [mim_cap $side [expr {$x - $inner - $over - $side}] $plate_y]
    set right [mim_cap $side [expr {$x + $inner + $over}] $plate_y]
    set plate_top [lindex [dict get $left met3] 3]
    set a_plate [lindex [dict get $left met3] 2]
    set b_plate [lindex [dict get $right met3] 0]

    # Put a bias resistor in each column, from its plate down to the bias line
    set resistors {}
    set middle_selb [expr {($selb_y0 + $selb_y1) / 2.0}]
    foreach rx [list [expr {$ring_x0 - $keepout - $resistor_width}] [expr {$ring_x1 + $keepout}]] {
        set resistor [poly_resistor xhigh_po_0p35 $resistor_length $rx [expr {$selb_y1 + 0.5}]]
        lappend resistors $resistor
        set cx [expr {$rx + $resistor_width / 2.0}]
        lassign [dict get $resistor ends top] e0 e1 e2 e3
        apply $stack 1 3 [expr {$cx - 0.1}] [expr {$e3 - 0.5}] [expr {$cx + 0.1}] [expr {$e3 - 0.3}]
        apply $stack 1 3 [expr {$cx - 0.1}] [expr {$middle_selb - 0.1}] [expr {$cx + 0.1}] [expr {$middle_selb + 0.1}]
    }
    set head_top [expr {[lindex [dict get [lindex $resistors 0] ends top] 3] + 0.1}]
    set selb_x0 [expr {[lindex [dict get [lindex $resistors 0] ends bottom] 0] - 0.1}]
    set selb_x1 [expr {[lindex [dict get [lindex $resistors 1] ends bottom] 2] + 0.1}]
    rect metal3 $selb_x0 $selb_y0 $selb_x1 $selb_y1

    # Run the a bus and its column to the left plate, met2 under met3
    set a_top [expr {max($plate_top, $head_top)}]
    rect metal2 $ring_x0 $abus_y0 $a_right $abus_y1
    rect via2 [expr {$ring_x0 + 0.1}] [expr {$abus_y0 + 0.1}] [expr {$a_right - 0.1}] [expr {$abus_y1 - 0.1}]
    rect metal3 $a_plate $abus_y0 $a_right $abus_y1
    rect metal3 $a_plate $abus_y0 $ring_x0 $a_top
    rect metal2 [expr {$a_plate + 0.3}] $abus_y0 $ring_x0 [expr {$a_top - 0.3}]
    rect via2 [expr {$a_plate + 0.4}] [expr {$abus_y0 + 0.1}] [expr {$ring_x0 - 0.1}] [expr {$a_top - 0.4}]

    # Run the b bus, the shunt bridge and their column to the right plate
    set b_top [expr {max($bbus_y1, $plate_top, $head_top)}]
    rect metal2 $b_left $bbus_y0 $ring_x1 $bbus_y1
    rect via2 [expr {$b_left + 0.1}] [expr {$bbus_y0 + 0.1}] [expr {$ring_x1 - 0.1}] [expr {$bbus_y1 - 0.1}]
    rect metal3 $b_left $bbus_y0 $b_plate $bbus_y1
    rect metal3 $bridge_x $bridge_y0 $b_plate $bridge_y1
    rect metal3 $ring_x1 $bridge_y0 $b_plate $b_top
    rect metal2 $ring_x1 $bridge_y0 [expr {$b_plate - 0.3}] [expr {$b_top - 0.3}]
    rect via2 [expr {$ring_x1 + 0.1}] [expr {$bridge_y0 + 0.1}] [expr {$b_plate - 0.4}] [expr {$b_top - 0.4}]

    # Raise the bias line from the first output and the second input
    foreach pin [list [dict get $first out] [dict get $second in]] {
        lassign $pin n0 n1 n2 n3
        set riser [expr {($n0 + $n2) / 2.0}]
        set level [expr {($n1 + $n3) / 2.0}]
        apply $stack 2 3 [expr {$riser - 0.1}] [expr {$level - 0.1}] [expr {$riser + 0.1}] [expr {$level + 0.1}]
        rect metal3 [expr {$riser - 0.25}] [expr {$level - 0.25}] [expr {$riser + 0.25}] $selb_y1
    }

    # Drop the gate line from shunt b's gate pad to the second output
    set gate_y [expr {($g0 + $g1) / 2.0}]
    via_stack via1 [expr {$gate_b - 0.13}] [expr {$gate_y - 0.13}] [expr {$gate_b + 0.13}] [expr {$gate_y + 0.13}]
    lassign [dict get $second out] u0 u1 u2 u3
    rect metal2 [expr {$gate_b - 0.2}] $u1 [expr {$gate_b + 0.2}] [expr {$gate_y + 0.16}]
    rect metal2 $u2 $u1 [expr {$gate_b + 0.2}] $u3

    # Strap the driver's nfet rings up to the switch ring on metal 1
    foreach inverter [list $first $second] {
        lassign [dict get $inverter nring] r0 r1 r2 r3
        set cx [expr {($r0 + $r2) / 2.0}]
        rect metal1 [expr {$cx - 0.25}] [expr {$r3 - $ring}] [expr {$cx + 0.25}] [expr {$ring_y0 + $ring}]
    }

    # Tie the switch ring to the vss track
    set vss_x [dict get $spine vss]
    apply $stack 1 4 [expr {$vss_x - 0.1}] [expr {$ring_y0 + $ring / 2.0 - 0.1}] [expr {$vss_x + 0.1}] [expr {$ring_y0 + $ring / 2.0 + 0.1}]

    # Run the supply and passing tracks over the whole height
    set top [expr {$ring_y1 + 0.3}]
    foreach name [concat vss vdd $through] {
        set tx [dict get $spine $name]
        rect metal4 [expr {$tx - $track_half}] $y [expr {$tx + $track_half}] $top
    }

    # Label the ports on metal
    set half [expr {[lindex [dict get $right met3] 2] - $x}]
    if {$labels} {
        set index 0
        foreach {port lx ly} [list \
            outp [expr {$x - $inner - $over - $side / 2.0}] $centre_y \
            outn [expr {$x + $inner + $over + $side / 2.0}] $centre_y \
            sel $own [expr {$y + 0.2}] \
            vdd $vdd_x [expr {$y + 0.2}] \
            vss $vss_x [expr {$y + 0.2}]] {
            box values [snap $lx]um [snap $ly]um [snap $lx]um [snap $ly]um
            label $port c metal4
            port $port make [incr index]
        }
    }

    set bbox [list [snap [expr {$x - $half}]] [snap $y] [snap [expr {$x + $half}]] [snap $top]]

    # Give each plate's path to the switch row's strips for the resistance check
    set paths [dict create]
    foreach {name mim} [list a $left b $right] {
        dict set paths $name [dict create window $bbox layers {metal1 metal2 metal3} \
            from [concat metal3 [dict get $mim met3]] to [concat metal1 [dict get $row diff]]]
    }
    return [dict create side $side bbox $bbox row $row shunts [list $shunt_a $shunt_b] \
        ring [dict get $switch_ring outer] mims [list $left $right] resistors $resistors \
        driver [list $first $second] spine $spine greatest_side [snap $greatest] paths $paths \
        buses [dict create a [list [snap $ring_x0] [snap $abus_y0] [snap $a_right] [snap $abus_y1]] \
            b [list [snap $b_left] [snap $bbus_y0] [snap $ring_x1] [snap $bbus_y1]]]]
}
