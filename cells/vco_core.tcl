# vco_core build

lappend auto_path [file normalize [file join [file dirname [info script]] .. numtank]]
package require numtank

set cell vco_core
cellname rename (UNNAMED) $cell

# Read the cells and their outlines
set scale [cif scale out]
foreach name {core_pair_p core_pair_n tail_mirror bank varactor_bank} {
    set path build/gds/$name.gds
    if {![file isfile $path]} {
        puts "Error: no $path, which the core places; build it first"
        quit -noprompt
    }
    gds read $path
    load $name
    select top cell
    set outline($name) [lmap value [box values] {numtank::snap [expr {$value * $scale}]}]
    puts "read $name, outline $outline($name) um"
}
load $cell
select clear

# Places a cell with its point (cx, cy) on the core's (x, y)
proc place {name orientation cx cy x y} {
    box values 0 0 0 0
    set cx [numtank::snap $cx]
    set cy [numtank::snap $cy]
    set x [numtank::snap $x]
    set y [numtank::snap $y]
    return [getcell $name $orientation child ${cx}um ${cy}um parent ${x}um ${y}um]
}

# Returns the x span from near to far off the axis, left for side -1
proc span {side near far} {
    set a [expr {$side * $near}]
    set b [expr {$side * $far}]
    return [list [expr {min($a, $b)}] [expr {max($a, $b)}]]
}

# Match the bank's bus columns. Their outer edge lies inside the bank's
# outline by the bottom plate's 0.14 um margin, and their width is unit 1's plate.
set bus_outer [expr {[lindex $outline(bank) 2] - 0.14}]
set bus_inner [expr {$bus_outer - 25.4}]

# Set the floorplan's spacings in um
set margin 1.0
set tail_gap 1.0
set varactor_gap 2.0
set bank_gap 3.0
set pair_gap 2.0
set track_half 0.3
set vdd_half 2.8
set met5_space 1.6
set strap_inner 3.4
set bridge_half 10.0

# Start the tank's metal 5 one grid step past the spacing from vdd, so that
# every via4 field of a strap is an even number of grid steps wide. Magic
# centres each row of cuts on the 5 nm grid, and an odd width would put the
# outn cuts 5 nm off the mirror of the outp cuts.
set tank_met5_inner [expr {$vdd_half + $met5_space + 0.005}]

# Stack up the axis
lassign $outline(tail_mirror) t0 t1 t2 t3
set tail_centre [expr {($t0 + $t2) / 2.0}]
set tail_y [expr {$margin - $t1}]
lassign $outline(core_pair_n) n0 n1 n2 n3
set pair_n_centre [list [expr {($n0 + $n2) / 2.0}] [expr {($n1 + $n3) / 2.0}]]
set pair_n_half [expr {($n2 - $n0) / 2.0}]
set pair_n_y [expr {$tail_y + $t3 + $tail_gap + $pair_n_half}]
lassign $outline(varactor_bank) v0 v1 v2 v3
set varactor_axis [expr {($v0 + $v2) / 2.0}]
set varactor_y [expr {$pair_n_y + $pair_n_half + $varactor_gap - $v1}]
set bank_y [expr {$varactor_y + $v3 + $bank_gap}]
set bank_top [expr {$bank_y + [lindex $outline(bank) 3]}]
lassign $outline(core_pair_p) p0 p1 p2 p3
set pair_p_centre [list [expr {($p0 + $p2) / 2.0}] [expr {($p1 + $p3) / 2.0}]]
set pair_p_half [expr {($p2 - $p0) / 2.0}]
set pair_p_y [expr {$bank_top + $pair_gap + $pair_p_half}]
set top [expr {$pair_p_y + $pair_p_half}]

# Place the cells, each pair turned a quarter so that outp lies left of the axis
puts "placing the cells"
set tail [place tail_mirror 0 $tail_centre 0 0 $tail_y]
set pair_n [place core_pair_n 90 {*}$pair_n_centre 0 $pair_n_y]
set varactor [place varactor_bank 0 $varactor_axis 0 0 $varactor_y]
set bank [place bank 0 0 0 0 $bank_y]
set pair_p [place core_pair_p 90 {*}$pair_p_centre 0 $pair_p_y]
foreach {name instance} [list tail_mirror $tail core_pair_n $pair_n varactor_bank $varactor bank $bank core_pair_p $pair_p] {
    select cell $instance
    puts "placed $name at [lmap value [box values] {numtank::snap [expr {$value * $scale}]}] um"
}
select clear

# Take the drain bands from cross_pair's drawing at a 15 um finger, whose
# band ends 8.12 um off the row's centre line. Each row starts at x = 0 in
# its cell, so once turned a band runs the outline's centre x either side.
set band_far 8.12
set strap_far [expr {$band_far - 0.22}]

# Find the varactor plates, each a MIM beyond its comb junction, whose
# met4 top plate starts the unit's MIM side inside the plate's outer edge
set draw_only 1
source [file join [file dirname [info script]] varactor_unit.tcl]
unset draw_only
set mim_side [dict get $comb_size mim_side]
set plate_y0 $varactor_y
set plate_y1 [expr {$varactor_y + $v3 - 0.14}]
set plate_outer [expr {$v2 - 0.14 - $varactor_axis}]
set plate_inner [expr {$plate_outer - $mim_side}]

# Put the coil pads 54 um apart, so that each 25 um pad sits on its bus
# column and the coil's leads land with no jog in the bus
set pad_side 25.0
set pad_pitch 54.0
set pad_y0 [expr {$top - $pad_side}]
set pad_near [expr {$pad_pitch / 2.0 - $pad_side / 2.0}]
set pad_far [expr {$pad_pitch / 2.0 + $pad_side / 2.0}]

# Draw the tank buses, outp left of the axis and outn right of it
puts "drawing the tank buses"
set paths [dict create]
foreach side {-1 1} {
    # Strap the pair drains
    set floors {}
    set towers {}
    foreach {centre_y half} [list $pair_n_y [lindex $pair_n_centre 0] $pair_p_y [lindex $pair_p_centre 0]] {
        set along [expr {$half - 0.3}]
        lassign [span $side $strap_inner $strap_far] x0 x1
        set pads [numtank::via_tower metal2 metal4 $x0 [expr {$centre_y - $along}] $x1 [expr {$centre_y + $along}]]
        lappend towers [dict get $pads metal2]
        lassign [dict get $pads metal4] m0 m1 m2 m3
        lassign [span $side $tank_met5_inner $bus_outer] x0 x1
        numtank::stacked_bus $x0 $m1 $x1 $m3
        lappend floors $m1
    }
    lassign [span $side $bus_inner $bus_outer] c0 c1
    set f0 [expr {$c0 + 0.12}]
    set f1 [expr {$c1 - 0.12}]

    # Run the lower column past the comb junctions to the bank. The comb
    # holds metal 1 to metal 3 only, so the column keeps its via4 field.
    set y0 [lindex $floors 0]
    numtank::stacked_bus $c0 $y0 $c1 [expr {$bank_y + 1.0}] \
        [list [list $f0 [expr {$y0 + 0.12}] $f1 [expr {$bank_y - 0.2}]]]

    # Bridge the column to the MIM's top plate on metal 4, overlapping the
    # plate by 1 um. Via4 may not stand on the plate, because Magic paints
    # it over the plate's contact and cuts the plate off.
    set bridge_y0 [expr {($plate_y0 + $plate_y1) / 2.0 - $bridge_half}]
    set bridge_y1 [expr {($plate_y0 + $plate_y1) / 2.0 + $bridge_half}]
    lassign [span $side [expr {$bus_outer - 1.0}] [expr {$plate_inner + 1.0}]] x0 x1
    numtank::rect metal4 $x0 $bridge_y0 $x1 $bridge_y1

    # Run the upper column to the pad
    numtank::stacked_bus $c0 [expr {$bank_top - 1.0}] $c1 [expr {$pad_y0 + 1.0}] \
        [list [list $f0 [expr {$bank_top + 0.2}] $f1 [expr {$pad_y0 + 0.88}]]]
    lassign [span $side $pad_near $pad_far] x0 x1
    numtank::stacked_bus $x0 $pad_y0 $x1 $top

    # Give the bus from each pair's drain tower to the coil pad
    set net [expr {$side < 0 ? "outp" : "outn"}]
    lassign [span $side 0 [expr {$bus_outer + 1.0}]] w0 w2
    foreach pair {nmos pmos} tower $towers {
        set window [lmap value [list $w0 [expr {[lindex $tower 1] - 1.0}] $w2 $top] {numtank::snap $value}]
        dict set paths ${net}_$pair [dict create window $window layers {metal2 metal3 metal4 metal5} step 2.0 \
            from [concat metal2 $tower] to [concat metal5 [lmap value [list $x0 $pad_y0 $x1 $top] {numtank::snap $value}]]]
    }
}
numtank::write_paths build/paths/$cell.paths 0.3 $paths

# Run vdd up the axis on metal 5 to the PMOS pair's source band
puts "drawing vdd"
set along [expr {[lindex $pair_p_centre 0] - 0.3}]
set source [numtank::via_tower metal2 metal5 -1.6 [expr {$pair_p_y - $along}] 1.6 [expr {$pair_p_y + $along}]]
numtank::rect metal5 -$vdd_half 0 $vdd_half [lindex [dict get $source metal5] 3]

# Join the bank's vdd track on metal 4
set vdd_x 2.5
numtank::rect metal4 [expr {$vdd_x - $track_half}] [expr {$bank_top - 0.5}] [expr {$vdd_x + $track_half}] $bank_top
lassign [dict get $source metal4] s0 s1 s2 s3
numtank::rect metal4 $s0 $bank_top [expr {$vdd_x + $track_half}] $s3

# Tie each pair's outer ring to the vss track. A ring's metal lies 0.13 to
# 0.54 um inside the outline, whose edge is the implant's.
puts "drawing vss"
set vss_x -2.5
set ring_middle 0.335
set vss_points [list \
    [expr {$pair_p_y - $pair_p_half + $ring_middle}] \
    [expr {$pair_n_y + $pair_n_half - $ring_middle}]]
set vss_top 0
foreach point $vss_points {
    set pads [numtank::via_tower metal1 metal4 [expr {$vss_x - 0.1}] [expr {$point - 0.1}] [expr {$vss_x + 0.1}] [expr {$point + 0.1}]]
    set vss_top [expr {max($vss_top, [lindex [dict get $pads metal4] 3])}]
}

# Tie the varactor's ground strap on the axis, whose metal 3 runs the
# comb's height with vss labelled at its middle, up to the vss track
findlabel $varactor/vss
set strip [expr {[lindex [box values] 1] * $scale}]
numtank::via_tower metal3 metal4 [expr {$vss_x - 0.1}] [expr {$strip - 0.3}] [expr {$vss_x + 0.1}] [expr {$strip + 0.3}]

# Bring the tail mirror's vss band to the bottom edge on both sides
set floor 0
foreach side {-1 1} {
    lassign [span $side 3.0 40.0] x0 x1
    set pads [numtank::via_tower metal2 metal4 $x0 [expr {$tail_y - 1.5}] $x1 [expr {$tail_y + 1.7}]]
    set floor [lindex [dict get $pads metal4] 3]
    lassign [span $side [expr {-$vss_x - $track_half}] 40.06] x0 x1
    numtank::rect metal4 $x0 0 $x1 $floor
}

# Draw the vss track
numtank::rect metal4 [expr {$vss_x - $track_half}] $floor [expr {$vss_x + $track_half}] [expr {$bank_y + 0.5}]
numtank::rect metal4 [expr {$vss_x - $track_half}] [expr {$bank_top - 0.5}] [expr {$vss_x + $track_half}] $vss_top

# Run the bank's vdd track down past the varactor too, so that band3 has the
# same shield from outn that band0 has from outp, and stop it above the vss pad
numtank::rect metal4 [expr {$vdd_x - $track_half}] [expr {$floor + 0.5}] [expr {$vdd_x + $track_half}] [expr {$bank_y + 0.5}]

# Run the band tracks down
puts "drawing the band, vctrl, ibias and tail lines"
set band_x {band0 -1.5 band1 -0.5 band2 0.5 band3 1.5}
foreach {name x} $band_x {
    numtank::rect metal4 [expr {$x - $track_half}] 0 [expr {$x + $track_half}] [expr {$bank_y + 0.5}]
}

# Drop vctrl beside the ibias riser
set vctrl_x 1.0
findlabel $varactor/vctrl
set vctrl_y [expr {[lindex [box values] 1] * $scale}]
numtank::via_tower metal1 metal3 [expr {$vctrl_x - 0.1}] [expr {$vctrl_y - 0.1}] [expr {$vctrl_x + 0.1}] [expr {$vctrl_y + 0.1}]
numtank::rect metal3 [expr {$vctrl_x - $track_half}] 0 [expr {$vctrl_x + $track_half}] $vctrl_y

# Extend the ibias riser down
findlabel $tail/ibias
set ibias_y [expr {[lindex [box values] 1] * $scale}]
numtank::rect metal3 -0.19 0 0.19 [expr {$ibias_y + 0.1}]

# Join the NMOS sources to the tail
findlabel $tail/tail
set tail_band_y [expr {[lindex [box values] 1] * $scale}]
numtank::rect metal2 -2.4 $tail_band_y 2.4 [expr {$pair_n_y - [lindex $pair_n_centre 0] + 0.25}]

# Label every port on metal in the top cell, the coil pads on their top
# edge outside the via4 field, where the label stays on metal 5
set pad_edge [expr {$top - 0.05}]
set labels [list \
    vdd metal5 -2.0 0.5 \
    vss metal4 -20.0 0.5 \
    outp metal5 [expr {-$pad_pitch / 2.0}] $pad_edge \
    outn metal5 [expr {$pad_pitch / 2.0}] $pad_edge \
    vctrl metal3 $vctrl_x 0.5 \
    band3 metal4 [dict get $band_x band3] 0.5 \
    band2 metal4 [dict get $band_x band2] 0.5 \
    band1 metal4 [dict get $band_x band1] 0.5 \
    band0 metal4 [dict get $band_x band0] 0.5 \
    ibias metal3 0.0 0.5]
set index 0
foreach {port layer lx ly} $labels {
    box values [numtank::snap $lx]um [numtank::snap $ly]um [numtank::snap $lx]um [numtank::snap $ly]um
    label $port c $layer
    port $port make [incr index]
}

# Report the outline
select top cell
lassign [lmap value [box values] {expr {$value * $scale}}] x0 y0 x1 y1
puts [format "vco_core outline %.3f %.3f %.3f %.3f um, %.3f by %.3f um, %.0f um2" $x0 $y0 $x1 $y1 \
    [expr {$x1 - $x0}] [expr {$y1 - $y0}] [expr {($x1 - $x0) * ($y1 - $y0)}]]
puts [format "coil pads %.1f um square at x = -%.1f and %.1f um, pitch %.1f um, top at %.3f um" \
    $pad_side [expr {$pad_pitch / 2.0}] [expr {$pad_pitch / 2.0}] $pad_pitch $top]

# Write
file mkdir build/gds
gds write build/gds/$cell.gds
puts "wrote build/gds/$cell.gds"
quit -noprompt
