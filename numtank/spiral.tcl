# Octagonal spiral inductor

# Draws the coil that spiral_path gives, centred at (x, y): the metal5
# winding, the metal4 crossunders or underpass with via4 on their landings,
# and with -shunt 1 a metal4 copy of the winding under metal5, joined by via4
# along every straight stretch and opened where metal4 crosses under it. The
# ends p and n and the tap ct are labelled on metal5 and made ports in that
# order. Returns the path, the bounding box, the label points and the via4
# fields, all but the path in layout coordinates.
proc numtank::spiral {style turns radius width spacing args} {
    variable rule
    variable spiral_rule

    # Read the options
    set options [options spiral {-x 0 -y 0 -shunt 0 -labels 1} $args]
    set x [dict get $options -x]
    set y [dict get $options -y]
    set shunt [dict get $options -shunt]
    set labels [dict get $options -labels]

    # Check the options
    foreach {name value} [list x $x y $y] {
        if {![string is double -strict $value] || [catch {expr {abs($value) < Inf}} finite] || !$finite} {
            fail "spiral $name '$value' is not a number"
        }
    }
    grid_check spiral [list x $x y $y]
    foreach {name value} [list -shunt $shunt -labels $labels] {
        if {$value ni {0 1}} {
            fail "spiral $name '$value' is not 0 or 1"
        }
    }

    # Find the centre line, which refuses a coil that cannot be drawn
    set path [spiral_path $style $turns $radius $width $spacing]

    # Check metal4 under a shunt
    if {$shunt} {
        set least_space [expr {$width > [dict get $spiral_rule met4_wide] \
            ? [dict get $spiral_rule met4_wide_space] : [dict get $spiral_rule met4_space]}]
        foreach {name value least} [list width $width [dict get $spiral_rule met4_width] spacing $spacing $least_space] {
            if {$value < $least - 1e-9} {
                fail "spiral $name $value um is under the metal4 least $name of $least um, and the shunt is metal4"
            }
        }
    }

    set half [expr {$width / 2.0}]
    set offset [dict get $path diagonal_offset]
    set mitre [expr {$offset - $half}]
    set margin [dict get $spiral_rule met5_over_via4]
    set least [dict get $spiral_rule via4_least]

    # Keep via4 this far along the track from each label point, so that
    # Magic keeps the label on metal5 rather than moving it to via4
    set label_clear 1.0

    # Outline every run
    set met5 [lmap run [dict get $path met5] {spiral_outline $run $half $offset}]
    set met4 [lmap crossing [dict get $path met4] {spiral_outline [dict get $crossing line] $half $offset}]

    # Collect the spans that via4 must leave open
    set points [list p [dict get $path ends p] n [dict get $path ends n] ct [dict get $path tap]]
    set open {}
    foreach keepout [dict get $path keepouts] {
        lassign $keepout k0 k1 k2 k3
        lappend open [list [expr {$k0 - $margin}] [expr {$k1 - $margin}] [expr {$k2 + $margin}] [expr {$k3 + $margin}]]
    }
    foreach {name point} $points {
        lassign $point px py
        lappend open [list [expr {$px - $label_clear}] [expr {$py - $label_clear}] \
            [expr {$px + $label_clear}] [expr {$py + $label_clear}]]
    }

    # Lay via4 along each straight stretch of metal5 under a shunt
    set fields {}
    if {$shunt} {
        foreach run [dict get $path met5] {
            set count [llength $run]
            for {set i 1} {$i < $count} {incr i} {
                lassign [lindex $run $i-1] ax ay
                lassign [lindex $run $i] bx by
                if {abs($bx - $ax) > 1e-9 && abs($by - $ay) > 1e-9} { continue }

                # Reach past a square end, stop short of a joint
                set along [expr {abs($by - $ay) > 1e-9}]
                set ends {}
                foreach at [list [expr {$i - 1}] $i] neighbour [list [expr {$i - 2}] [expr {$i + 1}]] {
                    if {$neighbour < 0 || $neighbour >= $count} {
                        lappend ends [expr {-$half}]
                        continue
                    }
                    lassign [lindex $run $at] jx jy
                    lassign [lindex $run $neighbour] nx ny
                    set diagonal [expr {abs($nx - $jx) > 1e-9 && abs($ny - $jy) > 1e-9}]
                    lappend ends [expr {$diagonal ? $mitre : $half}]
                }
                if {$along} {
                    set from [expr {min($ay, $by)}]
                    set to [expr {max($ay, $by)}]
                    set centre $ax
                } else {
                    set from [expr {min($ax, $bx)}]
                    set to [expr {max($ax, $bx)}]
                    set centre $ay
                }
                set reversed [expr {($along ? $by < $ay : $bx < $ax)}]
                lassign [expr {$reversed ? [lreverse $ends] : $ends}] start stop
                set pieces [list [list [expr {$from + $start + $margin}] [expr {$to - $stop - $margin}]]]

                # Cut out each open span that crosses the stretch
                set low [expr {$centre - $half + $margin}]
                set high [expr {$centre + $half - $margin}]
                foreach box $open {
                    lassign $box o0 o1 o2 o3
                    if {$along} {
                        lassign [list $o1 $o3 $o0 $o2] cut0 cut1 side0 side1
                    } else {
                        lassign [list $o0 $o2 $o1 $o3] cut0 cut1 side0 side1
                    }
                    if {$side1 <= $low || $side0 >= $high} { continue }
                    set kept {}
                    foreach piece $pieces {
                        lassign $piece p0 p1
                        if {$cut1 <= $p0 || $cut0 >= $p1} {
                            lappend kept $piece
                            continue
                        }
                        if {$cut0 > $p0} { lappend kept [list $p0 $cut0] }
                        if {$cut1 < $p1} { lappend kept [list $cut1 $p1] }
                    }
                    set pieces $kept
                }
                foreach piece $pieces {
                    lassign $piece p0 p1
                    if {$p1 - $p0 < $least - 1e-9} { continue }
                    if {$along} {
                        lappend fields [list $low $p0 $high $p1]
                    } else {
                        lappend fields [list $p0 $low $p1 $high]
                    }
                }
            }
        }
    } else {
        foreach crossing [dict get $path met4] {
            lappend fields {*}[dict get $crossing landings]
        }
    }

    # Move everything to (x, y)
    set move {{shape x y} {lmap point $shape {
        lassign $point px py
        list [numtank::snap [expr {$px + $x}]] [numtank::snap [expr {$py + $y}]]
    }}}
    set met5 [lmap shape $met5 {apply $move $shape $x $y}]
    set met4 [lmap shape $met4 {apply $move $shape $x $y}]
    set fields [lmap box $fields {
        lassign $box b0 b1 b2 b3
        concat {*}[apply $move [list [list $b0 $b1] [list $b2 $b3]] $x $y]
    }]
    set keepouts [lmap box [dict get $path keepouts] {
        lassign $box b0 b1 b2 b3
        concat {*}[apply $move [list [list $b0 $b1] [list $b2 $b3]] $x $y]
    }]
    set placed [dict map {name point} $points {lindex [apply $move [list $point] $x $y] 0}]

    # Bound the metal
    set xs {}
    set ys {}
    foreach shape [concat $met5 $met4] {
        foreach point $shape {
            lappend xs [lindex $point 0]
            lappend ys [lindex $point 1]
        }
    }
    set bbox [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
        [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]

    # Paint the winding and its shunt
    set paint_shape {{layer shape} {
        polygon $layer {*}[concat {*}[lmap point $shape {lmap value $point {format %sum $value}}]]
    }}
    foreach shape $met5 {
        apply $paint_shape metal5 $shape
    }
    if {$shunt} {
        foreach shape $met5 {
            apply $paint_shape metal4 $shape
        }
        foreach box $keepouts {
            lassign $box b0 b1 b2 b3
            box values ${b0}um ${b1}um ${b2}um ${b3}um
            erase metal4
        }
    }

    # Paint the crossunders and the via4 fields
    foreach shape $met4 {
        apply $paint_shape metal4 $shape
    }
    foreach box $fields {
        lassign $box b0 b1 b2 b3
        box values ${b0}um ${b1}um ${b2}um ${b3}um
        paint via4
    }

    # Label the ends and the tap
    if {$labels} {
        # Repaint a square of metal5 wholly inside the track and clear of
        # via4 under the tap, because Magic attaches no label inside a
        # 45-degree split tile
        set grid [dict get $rule grid]
        set reach [expr {min(floor($offset / 2.0 / $grid + 1e-6) * $grid - $grid, $label_clear / 2.0)}]
        lassign [dict get $placed ct] tx ty
        box values [snap [expr {$tx - $reach}]]um [snap [expr {$ty - $reach}]]um \
            [snap [expr {$tx + $reach}]]um [snap [expr {$ty + $reach}]]um
        paint metal5

        set index 0
        foreach {name point} $placed {
            lassign $point px py
            box values ${px}um ${py}um ${px}um ${py}um
            label $name c metal5
            port $name make [incr index]
        }
    }

    return [dict create path $path centre [list [snap $x] [snap $y]] bbox $bbox labels $placed vias $fields]
}
