# MIM capacitor

namespace eval numtank {
    # MIM rule values in um, with the kit's least side where the rules alone allow 1 um
    variable mim_rule {
        least_side 2.0 m3_over_capm 0.14 capm_over_mimcc 0.08
    }
}

# Draws one sky130_fd_pr__cap_mim_m3_1 whose top plate is side um wide and
# height um tall (a square when height is left out) at (x, y), on its met3
# bottom plate, with the top plate cut through to a met4 plate of the same size.
proc numtank::mim_cap {side x y {height {}}} {
    variable rule
    variable mim_rule
    if {$height eq ""} {
        set height $side
    }
    grid_check {MIM} [list side $side x $x y $y height $height]
    set least [dict get $mim_rule least_side]
    foreach {name value} [list side $side height $height] {
        if {$value < $least} {
            fail "MIM $name $value um is under the kit's least side of $least um"
        }
    }

    set x1 [expr {$x + $side}]
    set y1 [expr {$y + $height}]
    set over [dict get $mim_rule m3_over_capm]
    set inset [dict get $mim_rule capm_over_mimcc]

    # Bottom plate, top plate, cuts and met4 plate
    rect metal3 [expr {$x - $over}] [expr {$y - $over}] [expr {$x1 + $over}] [expr {$y1 + $over}]
    rect mimcap $x $y $x1 $y1
    rect mimcc [expr {$x + $inset}] [expr {$y + $inset}] [expr {$x1 - $inset}] [expr {$y1 - $inset}]
    rect metal4 $x $y $x1 $y1

    set plate [list [snap $x] [snap $y] [snap $x1] [snap $y1]]
    return [dict create side $side height $height capm $plate met4 $plate \
        met3 [list [snap [expr {$x - $over}]] [snap [expr {$y - $over}]] [snap [expr {$x1 + $over}]] [snap [expr {$y1 + $over}]]]]
}
