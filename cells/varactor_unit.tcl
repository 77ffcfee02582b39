# varactor_unit build

lappend auto_path [file normalize [file join [file dirname [info script]] .. numtank]]
package require numtank

# Returns the x span between distances near and far from the axis, on the
# unit's side of it. Hand 1 puts the unit left of the axis and -1 right of it.
proc unit_span {axis hand near far} {
    set a [expr {$axis - $hand * $near}]
    set b [expr {$axis - $hand * $far}]
    return [list [expr {min($a, $b)}] [expr {max($a, $b)}]]
}

# Draws one varactor unit with its bottom edge at y = 0 and its bias resistor,
# vctrl and vss strips reaching the vertical axis, and returns the points where
# out, vctrl and vss are labelled.
proc varactor_unit {axis hand} {
    # MIM and the junction under it
    lassign [unit_span $axis $hand 4 104] x0 x1
    set mim [numtank::mim_cap 100 $x0 0]
    lassign [unit_span $axis $hand 12 96] x0 x1
    set diode [numtank::junction 84 $x0 8]

    # Bias resistor between the ring and the axis
    lassign [unit_span $axis $hand 7.59 9] x0 x1
    set resistor [numtank::poly_resistor high_po_1p41 4.3 $x0 46]
    lassign [dict get $resistor ends bottom] p0 k0 p1 k1
    lassign [dict get $resistor ends top] p0 v0 p1 v1

    # Cathode on met2 across the ring, onto the resistor and up to the bottom plate
    lassign [unit_span $axis $hand 2 13] x0 x1
    numtank::rect metal2 $x0 $k0 $x1 $k1
    lassign [unit_span $axis $hand 7.69 8.9] x0 x1
    numtank::rect via1 $x0 [expr {$k0 + 0.1}] $x1 [expr {$k1 - 0.1}]

    # Via2 stays 0.3 um clear of the top plate, which it may not lie under
    lassign [unit_span $axis $hand 2 4.5] x0 x1
    numtank::rect metal3 $x0 $k0 $x1 $k1
    lassign [unit_span $axis $hand 2.3 3.7] x0 x1
    numtank::rect via2 $x0 [expr {$k0 + 0.16}] $x1 [expr {$k1 - 0.16}]

    # Control and ground strips to the axis
    lassign [unit_span $axis $hand 0 9] x0 x1
    numtank::rect metal1 $x0 $v0 $x1 $v1
    lassign [dict get $diode ring] r0 r1 r2 r3
    set ring_edge [expr {$hand > 0 ? $axis - $r2 : $r0 - $axis}]
    lassign [unit_span $axis $hand 0 $ring_edge] x0 x1
    numtank::rect metal1 $x0 $r1 $x1 [expr {$r1 + 1.0}]

    # Label points on bare metal, clear of the cuts under the top plate and the ring
    lassign [dict get $mim met4] m0 m1 m2 m3
    set vctrl_x [expr {$axis - $hand * 0.5}]
    return [dict create mim $mim diode $diode resistor $resistor \
        out [list [expr {$hand > 0 ? $m0 + 0.04 : $m2 - 0.04}] [expr {($m1 + $m3) / 2.0}] metal4] \
        vctrl [list $vctrl_x [expr {($v0 + $v1) / 2.0}] metal1] \
        vss [list [expr {($r0 + $r2) / 2.0}] [expr {$r1 + 0.05}] metal1]]
}

# Labels one port on metal at a point from varactor_unit
proc unit_port {name spot index} {
    lassign $spot x y layer
    set x [numtank::snap $x]
    set y [numtank::snap $y]
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port $name make $index
}

# Stop here when the bank's build script sources this file for its procedures
if {[info exists draw_only]} {
    return
}

set cell varactor_unit

# Draw
puts "drawing $cell"
cellname rename (UNNAMED) $cell
load $cell
set unit [varactor_unit 104 1]
set index 0
foreach port {out vctrl vss} {
    unit_port $port [dict get $unit $port] [incr index]
}

# Write
file mkdir build/gds
gds write build/gds/$cell.gds
puts "wrote build/gds/$cell.gds"
quit -noprompt
