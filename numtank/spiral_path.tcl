# Coil centre line

namespace eval numtank {
    # Coil rule values in um, read from the drc section of Magic's
    # $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech: met5.1 and met5.2
    # (width and spacing allm5), met4.1, met4.2 and met4.5b (width, spacing
    # and widespacing allm4, the last for metal4 over 3 um wide), and via4 as
    # Magic draws it (width v4/m4 1180 and surround v4/m5 120)
    variable spiral_rule {
        met5_width 1.6 met5_space 1.6
        met4_width 0.3 met4_space 0.3 met4_wide 3.0 met4_wide_space 0.4
        via4_least 1.18 met5_over_via4 0.12
    }
}

# Returns the centre line of an octagonal coil centred at (0, 0), in um on the
# 5 nm grid. radius is the outer edge's apothem across the flats. Turn k runs
# on the octagon whose flats lie at r(k) = radius - width / 2 - k pitch, and
# whose corners lie at s(k) along each flat, with every corner chosen so that
# the 45-degree sides keep at least the spacing between turns after snapping.
#
# A symmetric coil has its ends p (left) and n (right) one pitch either side of
# the axis on the bottom flat. Each half climbs its turn to the axis and swaps
# to the next turn inward through a crossing, on the top and bottom flats in
# turn, with the second half passing under on metal4 at every other crossing.
# The tap lies on the axis of the innermost turn.
#
# A plain spiral starts at p, one pitch right of the axis on the bottom flat,
# runs inward anticlockwise and steps to the next turn on its lower left side.
# Its inner end, one pitch left of the axis, drops on a metal4 underpass across
# the turns outside it, to a landing in the gap beside p (whole turns) or just
# above the coil (half turns), and a lead one width long ends at n.
#
# Each end of a metal run carries a square end of half the width past its last
# point, so a landing is the width square about the point where metal changes.
# Returns the segments from p to n as {metal x0 y0 x1 y1}, the metal5 runs,
# the metal4 runs with their via4 landings, the boxes that a metal4 shunt must
# leave open, the end and tap points, the length on each metal and the least
# radius that the flats allow.
proc numtank::spiral_path {style turns radius width spacing} {
    variable rule
    variable spiral_rule

    # Check the style and the numbers
    if {$style ni {symmetric plain}} {
        fail "unknown spiral style '$style' (known: symmetric, plain)"
    }
    foreach {name value} [list turns $turns radius $radius width $width spacing $spacing] {
        if {![string is double -strict $value] || [catch {expr {abs($value) < Inf}} finite] || !$finite} {
            fail "spiral $name '$value' is not a number"
        }
    }
    if {$style eq "symmetric"} {
        if {$turns != floor($turns)} {
            fail "spiral of $turns turns cannot be symmetric, which holds whole turns only"
        }
        if {$turns < 1} {
            fail "symmetric spiral turns $turns is under one turn"
        }
    } elseif {$turns < 0.5 || 2 * $turns != floor(2 * $turns)} {
        fail "plain spiral turns $turns is not a positive multiple of 0.5"
    }
    grid_check spiral [list radius $radius width $width spacing $spacing]

    # Keep the edges and the crossings' axis on the grid
    set grid [dict get $rule grid]
    foreach {name value} [list width $width spacing $spacing] {
        if {abs(round($value / (2 * $grid)) * 2 * $grid - $value) > 1e-9} {
            fail "spiral $name $value um must be a multiple of [format %.3f [expr {2 * $grid}]] um,\
                so that its edges and the axis crossings lie on the $grid um grid"
        }
    }

    # Check the metal rules
    foreach {name value least} [list width $width [dict get $spiral_rule met5_width] \
        spacing $spacing [dict get $spiral_rule met5_space]] {
        if {$value < $least - 1e-9} {
            fail "spiral $name $value um is under the metal5 least $name of $least um"
        }
    }
    set crossed [expr {$style eq "plain" || $turns >= 2}]
    if {$crossed} {
        set least_space [expr {$width > [dict get $spiral_rule met4_wide] \
            ? [dict get $spiral_rule met4_wide_space] : [dict get $spiral_rule met4_space]}]
        foreach {name value least} [list width $width [dict get $spiral_rule met4_width] spacing $spacing $least_space] {
            if {$value < $least - 1e-9} {
                fail "spiral $name $value um is under the metal4 least $name of $least um, and the coil crosses on metal4"
            }
        }
    }

    # Round up and down to the grid
    set up {{value grid} {format %.3f [expr {ceil($value / $grid - 1e-6) * $grid}]}}
    set down {{value grid} {format %.3f [expr {floor($value / $grid + 1e-6) * $grid}]}}

    # Size the turns
    set size [expr {$turns == 1 ? "1 turn" : "$turns turns"}]
    set half [expr {$width / 2.0}]
    set pitch [snap [expr {$width + $spacing}]]
    set slope [expr {sqrt(2.0) - 1}]
    set offset [apply $up [expr {$width / sqrt(2.0)}] $grid]
    set step [expr {2 * $offset + [apply $up [expr {$spacing * sqrt(2.0)}] $grid]}]
    set half_step [apply $down [expr {$step / 2.0}] $grid]
    set mitre [expr {$offset - $half}]
    set last [expr {$style eq "symmetric" ? int($turns) - 1 : int(floor($turns))}]
    set whole [expr {$turns == floor($turns)}]
    set outer [snap [expr {$radius - $half}]]
    set corner [snap [expr {$outer * $slope}]]
    set rings {}
    set corners {}
    for {set k 0} {$k <= $last} {incr k} {
        lappend rings [snap [expr {$outer - $k * $pitch}]]
        lappend corners [snap [expr {$corner - $k * ($step - $pitch)}]]
    }
    set inner [snap [expr {[lindex $rings end] - $half}]]
    if {$inner <= 0} {
        fail "spiral of $size of $width um at $spacing um closes its inner opening\
            in a radius of $radius um (inner radius $inner um)"
    }

    # Place the under half's metal5 ends clear of the crossing diagonal
    set clear [apply $up [expr {$offset + $half + $spacing * sqrt(2.0) - $pitch / 2.0}] $grid]
    set switch [expr {-($clear + $half)}]

    # List what each flat must hold as {what turn half-length}
    set needs {}
    if {$style eq "symmetric"} {
        lappend needs ports 0 [expr {$pitch + $mitre}]
        lappend needs {inner turn} $last $offset
        if {$last >= 1} {
            lappend needs crossings $last [expr {$clear + $width + $mitre}]
        }
    } elseif {$whole} {
        lappend needs ports 0 [expr {$pitch + $width + $offset}]
        lappend needs underpass [expr {$last - 1}] [expr {$offset + $half_step}]
        if {$last >= 2} {
            lappend needs underpass [expr {$last - 2}] [expr {$spacing + $offset + $half_step}]
        }
    } else {
        lappend needs ports 0 [expr {$pitch + $mitre}]
        lappend needs {inner turn} $last $offset
        if {$last >= 1} {
            lappend needs underpass [expr {$last - 1}] [expr {$pitch + $spacing + $offset}]
        }
    }

    # Find the least radius that every flat allows
    set least 0
    set binding ""
    foreach {what turn need} $needs {
        set target [expr {$need + $turn * ($step - $pitch)}]
        set trial [apply $up [expr {($target - $grid / 2.0) / $slope}] $grid]
        while {[snap [expr {$trial * $slope}]] < $target - 1e-9} {
            set trial [snap [expr {$trial + $grid}]]
        }
        while {[snap [expr {($trial - $grid) * $slope}]] >= $target - 1e-9} {
            set trial [snap [expr {$trial - $grid}]]
        }
        set bound [snap [expr {$trial + $half}]]
        if {$bound > $least} {
            set least $bound
            set binding $what
        }
    }
    if {$radius < $least - 1e-9} {
        fail "spiral radius $radius um is too small for the $binding of $size of $width um\
            at $spacing um, which need a radius of at least $least um"
    }

    # Add one centre-line point and the metal of the segment that ends there
    set add {{x y metal {crossing 0}} {
        upvar 1 points points metals metals crossings crossings
        lappend points [list [numtank::snap $x] [numtank::snap $y]]
        lappend metals $metal
        lappend crossings $crossing
    }}
    set keepouts {}

    if {$style eq "symmetric"} {
        # Climb each turn on alternate sides, from p to the tap
        set points [list [list [snap [expr {-$pitch}]] [snap [expr {-$outer}]]]]
        set metals {}
        set crossings {}
        for {set k 0} {$k <= $last} {incr k} {
            set r [lindex $rings $k]
            set s [lindex $corners $k]
            if {$k % 2 == 0} {
                apply $add -$s -$r metal5
                apply $add -$r -$s metal5
                apply $add -$r $s metal5
                apply $add -$s $r metal5
                set side 1
            } else {
                apply $add $s $r metal5
                apply $add $r $s metal5
                apply $add $r -$s metal5
                apply $add $s -$r metal5
                set side -1
            }
            if {$k == $last} {
                apply $add 0 [expr {$side * $r}] metal5
                set tap [list 0.000 [snap [expr {$side * $r}]]]
                break
            }

            # Cross to the next turn, under at odd crossings
            set metal [expr {$k % 2 ? "metal4" : "metal5"}]
            set from [expr {$side * $r}]
            set to [expr {$side * [lindex $rings $k+1]}]
            apply $add [expr {$side * $switch}] $from metal5
            apply $add [expr {-$side * $pitch / 2.0}] $from $metal 1
            apply $add [expr {$side * $pitch / 2.0}] $to $metal 1
            apply $add [expr {-$side * $switch}] $to $metal 1
            lappend keepouts [list [snap [expr {-$clear}]] [snap [expr {min($from, $to) - $half}]] \
                [snap $clear] [snap [expr {max($from, $to) + $half}]]]
        }

        # Mirror the first half back out to n, swapping metals at the crossings
        set count [llength $points]
        for {set i [expr {$count - 2}]} {$i >= 0} {incr i -1} {
            lassign [lindex $points $i] px py
            set metal [lindex $metals $i]
            set crossing [lindex $crossings $i]
            if {$crossing} {
                set metal [expr {$metal eq "metal5" ? "metal4" : "metal5"}]
            }
            apply $add [expr {-$px}] $py $metal $crossing
        }
    } else {
        # Wind inward from p, stepping to the next turn on the lower left side
        set points [list [list [snap $pitch] [snap [expr {-$outer}]]]]
        set metals {}
        set crossings {}
        for {set k 0} {$k < $last} {incr k} {
            set r [lindex $rings $k]
            set s [lindex $corners $k]
            set left_end [expr {$s - $half_step}]
            set next_start [expr {$s - $half_step + $pitch}]
            apply $add $s -$r metal5
            apply $add $r -$s metal5
            apply $add $r $s metal5
            apply $add $s $r metal5
            apply $add -$s $r metal5
            apply $add -$r $s metal5
            apply $add -$r -$left_end metal5
            apply $add -$next_start -[lindex $rings $k+1] metal5
        }

        # End the winding and carry it out on the underpass
        set r [lindex $rings $last]
        set s [lindex $corners $last]
        if {$whole} {
            apply $add -$pitch -$r metal5
            set out [expr {-$outer}]
            if {$last >= 2} {
                lappend keepouts [list [snap [expr {-$pitch - $half - $spacing}]] \
                    [snap [expr {-[lindex $rings 1] - $half}]] [snap [expr {-$pitch + $half + $spacing}]] \
                    [snap [expr {-[lindex $rings $last-1] + $half}]]]
            }
        } else {
            apply $add $s -$r metal5
            apply $add $r -$s metal5
            apply $add $r $s metal5
            apply $add $s $r metal5
            apply $add -$pitch $r metal5
            set out [expr {$outer + $pitch}]
            if {$last >= 1} {
                lappend keepouts [list [snap [expr {-$pitch - $half - $spacing}]] \
                    [snap [expr {[lindex $rings $last-1] - $half}]] [snap [expr {-$pitch + $half + $spacing}]] \
                    [snap [expr {$outer + $half}]]]
            }
        }
        apply $add -$pitch $out metal4
        apply $add [expr {-$pitch - $width}] $out metal5
    }

    # Drop points inside straight runs of one metal
    set kept [list [lindex $points 0]]
    set kept_metals {}
    set count [llength $points]
    for {set i 1} {$i < $count} {incr i} {
        set point [lindex $points $i]
        set metal [lindex $metals $i-1]
        if {$point eq [lindex $kept end]} { continue }
        if {$i < $count - 1 && [lindex $metals $i] eq $metal} {
            lassign [lindex $kept end] ax ay
            lassign $point bx by
            lassign [lindex $points $i+1] cx cy
            if {abs(($bx - $ax) * ($cy - $by) - ($by - $ay) * ($cx - $bx)) < 1e-9} { continue }
        }
        lappend kept $point
        lappend kept_metals $metal
    }

    # Check every segment's angle and sum the lengths
    set segments {}
    set length [dict create metal5 0.0 metal4 0.0]
    set total 0.0
    for {set i 1} {$i < [llength $kept]} {incr i} {
        lassign [lindex $kept $i-1] ax ay
        lassign [lindex $kept $i] bx by
        set dx [expr {abs($bx - $ax)}]
        set dy [expr {abs($by - $ay)}]
        if {$dx > 1e-9 && $dy > 1e-9 && abs($dx - $dy) > 1e-9} {
            error "numtank: spiral segment ($ax, $ay) to ($bx, $by) is neither Manhattan nor 45 degrees"
        }
        set metal [lindex $kept_metals $i-1]
        set piece [expr {$dx > 1e-9 && $dy > 1e-9 ? $dx * sqrt(2.0) : $dx + $dy}]
        dict set length $metal [expr {[dict get $length $metal] + $piece}]
        set total [expr {$total + $piece}]
        lappend segments [list $metal $ax $ay $bx $by]
    }

    # Find the plain spiral's tap at half the length
    if {$style eq "plain"} {
        set walked 0.0
        foreach segment $segments {
            lassign $segment metal ax ay bx by
            set piece [expr {hypot($bx - $ax, $by - $ay)}]
            if {$walked + $piece >= $total / 2.0} {
                set part [expr {($total / 2.0 - $walked) / $piece}]
                set tap [list [snap [expr {$ax + $part * ($bx - $ax)}]] [snap [expr {$ay + $part * ($by - $ay)}]]]
                break
            }
            set walked [expr {$walked + $piece}]
        }
    }

    # Split the line into runs of one metal
    set runs {}
    set run [list [lindex $kept 0]]
    set current [lindex $kept_metals 0]
    for {set i 1} {$i < [llength $kept]} {incr i} {
        set metal [lindex $kept_metals $i-1]
        if {$metal ne $current} {
            lappend runs $current $run
            set run [list [lindex $kept $i-1]]
            set current $metal
        }
        lappend run [lindex $kept $i]
    }
    lappend runs $current $run

    # Land each metal4 run on via4 at both ends
    set margin [expr {$half - [dict get $spiral_rule met5_over_via4]}]
    set met5 {}
    set met4 {}
    foreach {metal run} $runs {
        if {$metal eq "metal5"} {
            lappend met5 $run
            continue
        }
        set landings {}
        foreach point [list [lindex $run 0] [lindex $run end]] {
            lassign $point px py
            lappend landings [list [snap [expr {$px - $margin}]] [snap [expr {$py - $margin}]] \
                [snap [expr {$px + $margin}]] [snap [expr {$py + $margin}]]]
        }
        lappend met4 [dict create line $run landings $landings]
    }

    return [dict create style $style turns $turns radius $radius width $width spacing $spacing \
        pitch $pitch diagonal_offset $offset rings $rings corners $corners inner $inner least_radius $least \
        segments $segments met5 $met5 met4 $met4 keepouts $keepouts \
        ends [dict create p [lindex $kept 0] n [lindex $kept end]] tap $tap \
        length [dict map {metal value} $length {format %.4f $value}]]
}
