# Comb junction diode

namespace eval numtank {
    # Comb junction rule values in um, and the tap's least area in um2. Every
    # stripe and every tap strip is contacted along its whole length, through
    # li and mcon to a met1 finger: finger on the stripes, tap_finger on the
    # tap strips. A bus is met1 wide enough to take the wide-metal spacing, so
    # bus_gap keeps 0.28 um or more.
    variable comb_rule {
        tap_gap 0.27 tap_width 0.17 cut 0.17 cut_inset 0.08 tap_end 0.12
        diode_over_cut 0.04 li_over_cut 0.08 m1_side_cut 0.03 m1_over_cut 0.06 li_width 0.17
        finger 0.29 tap_finger 0.29 anode_bus 3.0 cathode_bus 3.0 bus_gap 0.3 m1_space 0.14
        tap_area 0.07011
    }
}

# Draws one sky130_fd_pr__diode_pw2nd_05v5 as stripes N+ stripes, each width
# um wide and length um long, between stripes + 1 strips of contacted P+ tap.
# The tap fingers run to the anode bus on one side of the array and the
# stripe fingers to the cathode bus on the other, both met1 across the whole
# box, whose lower-left corner is at (x, y). Toward names the way from the
# anode bus to the cathode bus: up (stripes upright), right or left (stripes
# lying). The caller ties each bus along its length: the anode bus to vss and
# the cathode bus to the MIM's bottom plate.
proc numtank::comb_junction {width length stripes x y {toward up}} {
    variable comb_rule
    grid_check {comb junction} [list width $width length $length x $x y $y]
    if {![string is integer -strict $stripes] || $stripes < 1} {
        fail "comb junction stripes '$stripes' is not a whole number of at least 1"
    }
    if {$toward ni {up right left}} {
        fail "comb junction toward '$toward' is not up, right or left"
    }
    dict with comb_rule {}

    # Refuse sizes that the rules cannot hold
    set least_finger [expr {$cut + 2 * $m1_side_cut}]
    foreach {name value} [list finger $finger tap_finger $tap_finger] {
        if {$value < $least_finger - 1e-9} {
            fail "comb junction $name $value um does not cover its mcon ([snap $least_finger] um)"
        }
    }
    set least_width [expr {max($cut + 2 * $diode_over_cut, \
        $finger + $tap_finger + 2 * $m1_space - 2 * $tap_gap - $tap_width)}]
    if {$width < $least_width - 1e-9} {
        fail "comb junction width $width um is under its contact and fingers ([snap $least_width] um)"
    }
    set least_length [expr {max($cut + 2 * max($cut_inset, $tap_end), ceil($tap_area / $tap_width / 0.005 - 1e-6) * 0.005)}]
    if {$length < $least_length - 1e-9} {
        fail "comb junction length $length um is under its contact and the tap's least area ([snap $least_length] um)"
    }
    set pitch [expr {$width + 2 * $tap_gap + $tap_width}]

    # Place the grid and the buses in the array's own frame, across the
    # stripes and along them from the anode bus
    set margin [expr {max(0.0, ($tap_finger - $tap_width) / 2.0)}]
    set gx0 $margin
    set gx1 [expr {$gx0 + $tap_width + $stripes * $pitch}]
    set x1 [expr {$gx1 + $margin}]
    set gy0 [expr {$anode_bus + $bus_gap}]
    set gy1 [expr {$gy0 + $length}]
    set cy0 [expr {$gy1 + $bus_gap}]
    set y1 [expr {$cy0 + $cathode_bus}]

    # Tap strips, each with its finger to the anode bus
    set shapes {}
    set t0 [expr {$gy0 + $tap_end}]
    set t1 [expr {$gy1 - $tap_end}]
    for {set index 0} {$index <= $stripes} {incr index} {
        set tx [expr {$gx0 + $index * $pitch}]
        lappend shapes {*}[comb_strip psd psc $tx [expr {$tx + $tap_width}] $gy0 $gy1 $t0 $t1 \
            $tap_finger 0 [expr {$t1 + $m1_over_cut}]]
    }

    # Stripes, each with its finger to the cathode bus
    set s0 [expr {$gy0 + $cut_inset}]
    set s1 [expr {$gy1 - $cut_inset}]
    for {set index 0} {$index < $stripes} {incr index} {
        set sx [expr {$gx0 + $tap_width + $tap_gap + $index * $pitch}]
        lappend shapes {*}[comb_strip ndiode ndic $sx [expr {$sx + $width}] $gy0 $gy1 $s0 $s1 \
            $finger [expr {$s0 - $m1_over_cut}] $y1]
    }

    # Buses across the whole box
    set anode [list 0 0 $x1 $anode_bus]
    set cathode [list 0 $cy0 $x1 $y1]
    lappend shapes [list metal1 {*}$anode] [list metal1 {*}$cathode]

    # Paint in the caller's frame
    foreach shape $shapes {
        lassign $shape layer u0 v0 u1 v1
        rect $layer {*}[comb_place $toward $x $y $y1 $u0 $v0 $u1 $v1]
    }

    set frame [list $toward $x $y $y1]
    return [dict create width $width length $length stripes $stripes count $stripes toward $toward \
        area [snap [expr {$stripes * $width * $length}]] \
        perimeter [snap [expr {$stripes * 2 * ($width + $length)}]] pitch [snap $pitch] \
        box [lmap value [comb_place {*}$frame 0 0 $x1 $y1] {snap $value}] \
        grid [lmap value [comb_place {*}$frame $gx0 $gy0 $gx1 $gy1] {snap $value}] \
        anode_bus [lmap value [comb_place {*}$frame {*}$anode] {snap $value}] \
        cathode_bus [lmap value [comb_place {*}$frame {*}$cathode] {snap $value}]]
}

# Returns the shapes of one contacted strip in a comb's own frame: the
# diffusion, its contact from c0 to c1 with li and mcon over it, and a met1
# finger of width from f0 to f1, all centred on the strip
proc numtank::comb_strip {diffusion contact x0 x1 y0 y1 c0 c1 width f0 f1} {
    variable comb_rule
    set cut [dict get $comb_rule cut]
    set li [dict get $comb_rule li_width]
    set over [dict get $comb_rule li_over_cut]
    set cx [expr {($x0 + $x1) / 2.0}]
    return [list [list $diffusion $x0 $y0 $x1 $y1] \
        [list $contact [expr {$cx - $cut / 2.0}] $c0 [expr {$cx + $cut / 2.0}] $c1] \
        [list locali [expr {$cx - $li / 2.0}] [expr {$c0 - $over}] [expr {$cx + $li / 2.0}] [expr {$c1 + $over}]] \
        [list mcon [expr {$cx - $cut / 2.0}] $c0 [expr {$cx + $cut / 2.0}] $c1] \
        [list metal1 [expr {$cx - $width / 2.0}] $f0 [expr {$cx + $width / 2.0}] $f1]]
}

# Maps a box from a comb's own frame, across the stripes (u) and along them
# from the anode bus (v, up to span), to the caller's frame at (x, y)
proc numtank::comb_place {toward x y span u0 v0 u1 v1} {
    switch -- $toward {
        up { set box [list [expr {$x + $u0}] [expr {$y + $v0}] [expr {$x + $u1}] [expr {$y + $v1}]] }
        right { set box [list [expr {$x + $v0}] [expr {$y + $u0}] [expr {$x + $v1}] [expr {$y + $u1}]] }
        left { set box [list [expr {$x + $span - $v1}] [expr {$y + $u0}] [expr {$x + $span - $v0}] [expr {$y + $u1}]] }
    }
    return $box
}
