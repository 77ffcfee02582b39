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

# Unit sizes in um
set comb_size {
    stripe_width 1.5 stripe_length 48 stripes 62 mim_side 150 bias_length 1.0
    strap 10.0 bottom 12.0 plate_gap 0.9
}

# Paints a cut layer in short runs up a box, because Magic's resistance
# extraction takes one long cut as a single point
proc comb_cuts {layer x0 y0 x1 y1 {run 1.0} {gap 1.0}} {
    for {set y $y0} {$y + $run <= $y1 + 1e-9} {set y [expr {$y + $run + $gap}]} {
        numtank::rect $layer $x0 $y $x1 [expr {$y + $run}]
    }
}

# Draws one varactor unit with its bottom edge at y = 0: the comb
# junction beside the axis with its anode bus under the axis strap, the MIM
# beyond the comb's cathode bus, and the bias resistor and vctrl strip under
# the comb. Returns the points where out, vctrl and vss are labelled.
proc varactor_unit {axis hand} {
    global comb_size
    dict with comb_size {}
    set toward [expr {$hand > 0 ? "left" : "right"}]
    set bus [dict get $numtank::comb_rule anode_bus]
    set gap [dict get $numtank::comb_rule bus_gap]
    set width [expr {$bus + 2 * $gap + $stripe_length + [dict get $numtank::comb_rule cathode_bus]}]

    # Comb with its anode bus inside the strap
    set near [expr {$strap - $bus}]
    set far [expr {$near + $width}]
    lassign [unit_span $axis $hand $near $far] x0 x1
    set comb [numtank::comb_junction $stripe_width $stripe_length $stripes $x0 $bottom $toward]
    lassign [dict get $comb box] b0 b1 b2 b3

    # Axis strap of met1 to met3
    lassign [unit_span $axis $hand 0 $strap] s0 s2
    foreach layer {metal1 metal2 metal3} {
        numtank::rect $layer $s0 $b1 $s2 $b3
    }
    lassign [unit_span $axis $hand 0.8 [expr {$strap - 0.3}]] c0 c2
    comb_cuts via1 $c0 [expr {$b1 + 0.5}] $c2 [expr {$b3 - 0.5}]
    comb_cuts via2 $c0 [expr {$b1 + 0.5}] $c2 [expr {$b3 - 0.5}]

    # Cathode bus up to the bottom plate along its length
    lassign [dict get $comb cathode_bus] k0 k1 k2 k3
    numtank::rect metal2 $k0 $k1 $k2 $k3
    comb_cuts via1 [expr {$k0 + 0.4}] [expr {$k1 + 0.5}] [expr {$k2 - 0.4}] [expr {$k3 - 0.5}]
    comb_cuts via2 [expr {$k0 + 0.4}] [expr {$k1 + 0.5}] [expr {$k2 - 0.4}] [expr {$k3 - 0.5}]

    # MIM beyond the cathode bus, its bottom plate reaching back over the bus
    set inner [expr {$far + $plate_gap}]
    lassign [unit_span $axis $hand $inner [expr {$inner + $mim_side}]] m0 m1
    set mim [numtank::mim_cap $mim_side $m0 0 $b3]
    lassign [dict get $mim met3] p0 p1 p2 p3
    numtank::rect metal3 [expr {min($p0, $k0)}] $k1 [expr {max($p2, $k2)}] $k3

    # Bias resistor under the cathode bus, up from vctrl to the cathode
    lassign [unit_span $axis $hand [expr {$far - 2.5}] [expr {$far - 1.09}]] r0 r1
    set resistor [numtank::poly_resistor high_po_1p41 $bias_length $r0 1.5]
    lassign [dict get $resistor ends bottom] e0 v0 e1 v1
    lassign [dict get $resistor ends top] t0 t1 t2 t3
    numtank::rect metal2 [expr {min($t0, $k0)}] $t1 [expr {max($t2, $k2)}] [expr {$k1 + 1.0}]
    numtank::rect via1 [expr {$t0 + 0.1}] [expr {$t1 + 0.1}] [expr {$t2 - 0.1}] [expr {$t3 - 0.1}]

    # Control strip to the axis
    lassign [unit_span $axis $hand 0 [expr {$far - 1.09}]] x0 x1
    numtank::rect metal1 $x0 $v0 $x1 $v1

    # Label points on bare metal
    lassign [dict get $mim met4] q0 q1 q2 q3
    set label_x [expr {$axis - $hand * 0.5}]
    return [dict create mim $mim comb $comb resistor $resistor \
        out [list [expr {$hand > 0 ? $q0 + 0.04 : $q2 - 0.04}] [expr {($q1 + $q3) / 2.0}] metal4] \
        vctrl [list $label_x [expr {($v0 + $v1) / 2.0}] metal1] \
        vss [list $label_x [expr {($b1 + $b3) / 2.0}] metal1]]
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
set unit [varactor_unit 220 1]
set index 0
foreach port {out vctrl vss} {
    unit_port $port [dict get $unit $port] [incr index]
}
lassign [dict get $unit mim capm] - c1 - c3
puts "MIM [dict get $unit mim side] by [numtank::snap [expr {$c3 - $c1}]] um, junction [dict get $unit comb area] um2"

# Write
file mkdir build/gds
gds write build/gds/$cell.gds
puts "wrote build/gds/$cell.gds"
quit -noprompt
