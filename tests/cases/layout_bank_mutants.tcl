# Mutated copies of a switch unit

source [file join [file dirname [info script]] layout_gds.tcl]
source [file join $layout_gds::checks fingers.tcl]

# Converts a box in nm to um
proc um_box {box} {
    return [lmap value $box {expr {$value / 1000.0}}]
}


# Returns the boxes in nm of the connected pieces of rectangles, left to right
proc piece_bounds {rects} {
    set boxes [lmap group [layout::groups $rects] {layout::bounds [lmap index $group {lindex $rects $index}]}]
    return [lsort -integer -index 0 $boxes]
}

# Tells whether a box lies within another
proc box_inside {box outer} {
    lassign $box x0 y0 x1 y1
    lassign $outer a0 b0 a1 b1
    return [expr {$x0 >= $a0 && $y0 >= $b0 && $x1 <= $a1 && $y1 <= $b1}]
}

# Windows in um over the four sides of a ring box, from 0.3 um outside the
# ring to its inner edge
proc ring_side_windows {box width} {
    lassign $box x0 y0 x1 y1
    return [list \
        [list [expr {$x0 - 0.3}] [expr {$y0 - 0.3}] [expr {$x1 + 0.3}] [expr {$y0 + $width}]] \
        [list [expr {$x0 - 0.3}] [expr {$y1 - $width}] [expr {$x1 + 0.3}] [expr {$y1 + 0.3}]] \
        [list [expr {$x0 - 0.3}] [expr {$y0 - 0.3}] [expr {$x0 + $width}] [expr {$y1 + 0.3}]] \
        [list [expr {$x1 - $width}] [expr {$y0 - 0.3}] [expr {$x1 + 0.3}] [expr {$y1 + 0.3}]]]
}

# Writes each mutant of the cell as NAME/CELL.gds under folder, from the cell
# in source; returns a list of mutant names
proc write_switch_mutants {source folder cell} {
    set shapes [layout::gds_read [file join $source $cell.gds] $cell]

    # Find the switch row, the widest piece of diffusion, and its first gate
    set rows [piece_bounds [dict get $shapes 65/20]]
    set row [lindex [lsort -integer -decreasing -index 0 [lmap box $rows {list [expr {[lindex $box 2] - [lindex $box 0]}] $box}]] 0 1]
    set gates [lsort -integer -index 0 [lmap poly [dict get $shapes 66/20] {expr {[layout::overlaps $poly $row] ? $poly : [continue]}}]]
    lassign [um_box $row] r0 r1 r2 r3
    set first_gate_right [expr {[lindex $gates 0 2] / 1000.0}]

    # Find the rings from the tap pieces under each implant
    set ptaps [piece_bounds [layout::clip [dict get $shapes 65/44] [dict get $shapes 94/20]]]
    set ntaps [piece_bounds [layout::clip [dict get $shapes 65/44] [dict get $shapes 93/44]]]
    set switch_ring [um_box [lindex [lmap box $ptaps {expr {[box_inside $row $box] ? $box : [continue]}}] 0]]
    set driver_rings [lmap box $ptaps {expr {[box_inside $row $box] ? [continue] : [um_box $box]}}]
    set nring [um_box [lindex $ntaps 0]]

    # Take the 0.41 um tap width that numtank draws every ring side with
    set width 0.41

    # Remove the switch row's left dummy with its diffusion and outer strip
    set window [list [expr {$r0 - 0.1}] [expr {$r1 - 3}] $first_gate_right [expr {$r3 + 3}]]
    set mutants [list dummy_gone [list 65/20 $window 66/20 $window 66/44 $window 95/20 $window]]

    # Remove the west side of the switch ring in every ring layer
    lassign $switch_ring x0 y0 x1 y1
    set window [list [expr {$x0 - 0.3}] [expr {$y0 - 0.3}] [expr {$x0 + $width}] [expr {$y1 + 0.3}]]
    set cuts {}
    foreach key {65/44 66/44 67/20 67/44 68/20 94/20} { lappend cuts $key $window }
    lappend mutants ring_west $cuts

    # Slot the P+ implant 10 nm wide across the switch ring's north side
    set middle [expr {($x0 + $x1) / 2.0}]
    lappend mutants psdm_slot [list 94/20 [list [expr {$middle - 0.005}] [expr {$y1 - 0.7}] [expr {$middle + 0.005}] [expr {$y1 + 0.3}]]]

    # Cut the N+ implant over 1 um of the driver's N+ ring, south of the first pfet
    set pfet [um_box [lindex [lmap box $rows {expr {[box_inside $box [lindex $ntaps 0]] ? $box : [continue]}}] 0]]
    set centre [expr {([lindex $pfet 0] + [lindex $pfet 2]) / 2.0}]
    lassign $nring n0 n1 n2 n3
    lappend mutants nsdm_cut [list 93/44 [list [expr {$centre - 0.5}] [expr {$n1 - 0.3}] [expr {$centre + 0.5}] [expr {$n1 + 0.7}]]]

    # Pull the driver's N-well 0.1 um inside its N+ ring on every side
    set a [expr {$n0 + 0.1}]
    set b [expr {$n1 + 0.1}]
    set c [expr {$n2 - 0.1}]
    set d [expr {$n3 - 0.1}]
    lappend mutants nwell_pulled [list \
        64/20 [list [expr {$n0 - 2}] [expr {$n1 - 2}] $a [expr {$n3 + 2}]] \
        64/20 [list $c [expr {$n1 - 2}] [expr {$n2 + 2}] [expr {$n3 + 2}]] \
        64/20 [list [expr {$n0 - 2}] [expr {$n1 - 2}] [expr {$n2 + 2}] $b] \
        64/20 [list [expr {$n0 - 2}] $d [expr {$n2 + 2}] [expr {$n3 + 2}]]]

    # Remove the tap and its contacts from the second inverter's P+ ring
    set cuts {}
    foreach window [ring_side_windows [lindex $driver_rings end] $width] {
        lappend cuts 65/44 $window 66/44 $window
    }
    lappend mutants driver_ring_gone $cuts

    # Write each mutant
    set written {}
    foreach {name cuts} $mutants {
        file mkdir [file join $folder $name]
        layout_gds::edit [file join $source $cell.gds] [file join $folder $name $cell.gds] $cell $cuts
        lappend written $name
    }
    return $written
}
