# Striped junction diode

namespace eval numtank {
    # Striped junction rule values in um. A stripe_contact of 0 contacts each
    # stripe along its whole length, a tap_reach of 0 leaves the inner tap
    # strips bare and a bar_met1 of 0 leaves the bars without met1. The inner
    # strips stay contacted whole, because a bare P+ strip about doubles the
    # real path to the bars although Magic's "rc" network barely shows it.
    # A bar joined to a collector counts as wide met1, so the stripe's pad
    # keeps 0.28 um from it.
    variable striped_rule {
        tap_gap 0.27 tap_width 0.17 bar_height 0.41 bar_rows 1 cut 0.17
        cut_inset 0.08 li_over_cut 0.08 m1_over_cut 0.06 tap_over_cut 0.12 diode_over_cut 0.04
        stripe_li 0.17 stripe_contact 0.85 tap_li 0.17 tap_reach 100 bar_li 0.17 bar_met1 1.5
        collector 2.0 strap 1.0 strap_reach 1.0
        via1_size 0.26 via1_over 0.03 pad_to_bar 0.28
    }
}

# Draws one sky130_fd_pr__diode_pw2nd_05v5 as rows x stripes n+ stripes, each
# width um wide and length um tall, in a closed grid of contacted P+ tap. The
# anode leaves on met1 bars between the rows, joined by a met1 collector on
# each side. Each stripe's cathode is tied at its middle to a met2 strap along
# its row, which reaches past both collectors for the caller's via2. The outer
# box of everything drawn has its lower-left corner at (x, y). The caller must
# tie both collectors and the outer bars to vss along their whole length,
# because a collector fed from one end adds more than the array's own path.
proc numtank::striped_junction {width length stripes rows x y} {
    variable striped_rule
    grid_check {striped junction} [list width $width length $length x $x y $y]
    foreach {name count} [list stripes $stripes rows $rows] {
        if {![string is integer -strict $count] || $count < 1} {
            fail "striped junction $name '$count' is not a whole number of at least 1"
        }
    }
    dict with striped_rule {}

    # Refuse sizes that the rules cannot hold
    foreach {name value} [list tap_width $tap_width tap_li $tap_li stripe_li $stripe_li bar_li $bar_li] {
        if {$value < $cut - 1e-9} {
            fail "striped junction $name $value um is narrower than a contact ($cut um)"
        }
    }
    set pad [expr {$via1_size + 2 * $via1_over}]
    set least_width [expr {max($pad, $stripe_li, $cut + 2 * $diode_over_cut)}]
    if {$width < $least_width - 1e-9} {
        fail "striped junction width $width um is under its contact pad ([snap $least_width] um)"
    }
    set bar_into [expr {max(0.0, ($bar_met1 - $bar_height) / 2.0 - $tap_gap)}]
    set least_length [expr {max(max($pad, $strap) + 2 * $cut_inset + $cut, $pad + 2 * ($bar_into + $pad_to_bar))}]
    if {$length < $least_length - 1e-9} {
        fail "striped junction length $length um is under its contact and strap ([snap $least_length] um)"
    }
    if {$strap < $via1_size - 1e-9} {
        fail "striped junction strap $strap um is narrower than via1 ($via1_size um)"
    }
    if {![string is integer -strict $bar_rows] || $bar_rows < 1 || $bar_rows % 2 == 0} {
        fail "striped junction bar_rows '$bar_rows' is not an odd whole number"
    }
    set cut_span [expr {(2 * $bar_rows - 1) * $cut}]
    if {$bar_met1 > 0 && $bar_met1 < $cut + 2 * $m1_over_cut - 1e-9} {
        fail "striped junction bar met1 $bar_met1 um does not cover its mcon"
    }
    if {$bar_height < $cut_span + 2 * $tap_over_cut - 1e-9} {
        fail "striped junction bar height $bar_height um does not hold its contact"
    }

    # Place the grid and the frame
    set tap_cut [expr {($tap_width - $cut) / 2.0}]
    set bar_cut [expr {($bar_height - $cut_span) / 2.0}]
    set pitch_x [expr {$width + 2 * $tap_gap + $tap_width}]
    set pitch_y [expr {$length + 2 * $tap_gap + $bar_height}]
    set grid_width [expr {$tap_width + $stripes * $pitch_x}]
    set grid_height [expr {$bar_height + $rows * $pitch_y}]
    set collector_inner [expr {$tap_width - $tap_cut + $m1_over_cut}]
    set gx0 [expr {$x + $strap_reach + $collector - $collector_inner}]
    set bar_over [expr {max(0.0, ($bar_met1 - $bar_height) / 2.0)}]
    set gy0 [expr {$y + $bar_over}]
    set gx1 [expr {$gx0 + $grid_width}]
    set gy1 [expr {$gy0 + $grid_height}]
    set x1 [expr {$gx1 - $collector_inner + $collector + $strap_reach}]
    set y1 [expr {$gy1 + $bar_over}]

    # Draw the tap strips, the inner ones contacted from each bar as far as
    # tap_reach and the outer two along their whole length
    set free [expr {$length + 2 * $tap_gap}]
    for {set index 0} {$index <= $stripes} {incr index} {
        set tx [expr {$gx0 + $index * $pitch_x}]
        rect psd $tx $gy0 [expr {$tx + $tap_width}] $gy1
        set reach $tap_reach
        if {$index == 0 || $index == $stripes} {
            set reach $free
        }
        if {$reach <= 0} {
            continue
        }
        set cx [expr {$tx + $tap_width / 2.0}]
        set runs {}
        if {2 * $reach >= $free - $cut} {
            lappend runs [list [expr {$gy0 + $bar_cut}] [expr {$gy1 - $bar_cut}]]
        } else {
            for {set row 0} {$row < $rows} {incr row} {
                set by [expr {$gy0 + $row * $pitch_y}]
                lappend runs [list [expr {$by + $bar_cut}] [expr {$by + $bar_height + $reach}]] \
                    [list [expr {$by + $pitch_y - $reach}] [expr {$by + $pitch_y + $bar_height - $bar_cut}]]
            }
        }
        foreach run $runs {
            lassign $run c0 c1
            rect psc [expr {$cx - $cut / 2.0}] $c0 [expr {$cx + $cut / 2.0}] $c1
            rect locali [expr {$cx - $tap_li / 2.0}] [expr {$c0 - $li_over_cut}] \
                [expr {$cx + $tap_li / 2.0}] [expr {$c1 + $li_over_cut}]
        }
    }

    # Draw the tap bars with their contact lines, li and met1, the mcon on
    # the middle line only
    set bars {}
    for {set index 0} {$index <= $rows} {incr index} {
        set by [expr {$gy0 + $index * $pitch_y}]
        rect psd $gx0 $by $gx1 [expr {$by + $bar_height}]
        set cy [expr {$by + $bar_height / 2.0}]
        set li_height [expr {max($bar_li, $cut_span)}]
        rect locali [expr {$gx0 + $tap_cut - $li_over_cut}] [expr {$cy - $li_height / 2.0}] \
            [expr {$gx1 - $tap_cut + $li_over_cut}] [expr {$cy + $li_height / 2.0}]
        for {set line 0} {$line < $bar_rows} {incr line} {
            set ly [expr {$by + $bar_cut + 2 * $line * $cut}]
            set cut_box [list [expr {$gx0 + $tap_cut}] $ly [expr {$gx1 - $tap_cut}] [expr {$ly + $cut}]]
            rect psc {*}$cut_box
            if {$bar_met1 > 0 && $line == $bar_rows / 2} {
                rect mcon {*}$cut_box
            }
        }
        if {$bar_met1 > 0} {
            set bar [list $gx0 [expr {$cy - $bar_met1 / 2.0}] $gx1 [expr {$cy + $bar_met1 / 2.0}]]
            rect metal1 {*}$bar
            lappend bars [lmap value $bar {snap $value}]
        }
    }

    # Draw the collectors over the outer tap strips
    set collectors {}
    foreach tx [list $gx0 [expr {$gx1 - $tap_width}]] side {-1 1} {
        set cx [expr {$tx + $tap_width / 2.0}]
        rect mcon [expr {$cx - $cut / 2.0}] [expr {$gy0 + $bar_cut}] [expr {$cx + $cut / 2.0}] [expr {$gy1 - $bar_cut}]
        set inner [expr {$cx - $side * ($cut / 2.0 + $m1_over_cut)}]
        set outer [expr {$inner + $side * $collector}]
        set box [list [expr {min($inner, $outer)}] $y [expr {max($inner, $outer)}] $y1]
        rect metal1 {*}$box
        lappend collectors [lmap value $box {snap $value}]
    }

    # Draw the stripes, each contacted about its middle and tied there to its row's strap
    set half_contact [expr {$length / 2.0 - $cut_inset}]
    if {$stripe_contact > 0} {
        set half_contact [expr {min($half_contact, max($stripe_contact, $cut) / 2.0)}]
    }
    set straps {}
    for {set row 0} {$row < $rows} {incr row} {
        set sy [expr {$gy0 + $bar_height + $tap_gap + $row * $pitch_y}]
        set my [expr {$sy + $length / 2.0}]
        for {set index 0} {$index < $stripes} {incr index} {
            set sx [expr {$gx0 + $tap_width + $tap_gap + $index * $pitch_x}]
            set mx [expr {$sx + $width / 2.0}]
            rect ndiode $sx $sy [expr {$sx + $width}] [expr {$sy + $length}]
            rect ndic [expr {$mx - $cut / 2.0}] [expr {$my - $half_contact}] [expr {$mx + $cut / 2.0}] [expr {$my + $half_contact}]
            rect locali [expr {$mx - $stripe_li / 2.0}] [expr {$my - $half_contact - $li_over_cut}] \
                [expr {$mx + $stripe_li / 2.0}] [expr {$my + $half_contact + $li_over_cut}]
            rect mcon [expr {$mx - $cut / 2.0}] [expr {$my - $cut / 2.0}] [expr {$mx + $cut / 2.0}] [expr {$my + $cut / 2.0}]
            rect metal1 [expr {$mx - $pad / 2.0}] [expr {$my - $pad / 2.0}] [expr {$mx + $pad / 2.0}] [expr {$my + $pad / 2.0}]
            rect via1 [expr {$mx - $via1_size / 2.0}] [expr {$my - $via1_size / 2.0}] \
                [expr {$mx + $via1_size / 2.0}] [expr {$my + $via1_size / 2.0}]
        }
        set box [list $x [expr {$my - $strap / 2.0}] $x1 [expr {$my + $strap / 2.0}]]
        rect metal2 {*}$box
        lappend straps [lmap value $box {snap $value}]
    }

    set count [expr {$rows * $stripes}]
    set grid [lmap value [list $gx0 $gy0 $gx1 $gy1] {snap $value}]
    set frame $collectors
    if {[llength $bars]} {
        lappend frame [lindex $bars 0] [lindex $bars end]
    }
    return [dict create width $width length $length stripes $stripes rows $rows count $count \
        area [snap [expr {$count * $width * $length}]] \
        perimeter [snap [expr {$count * 2 * ($width + $length)}]] \
        pitch [list [snap $pitch_x] [snap $pitch_y]] \
        box [lmap value [list $x $y $x1 $y1] {snap $value}] grid $grid \
        frame $frame bars $bars collectors $collectors straps $straps]
}
