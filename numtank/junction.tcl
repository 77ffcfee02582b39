# Junction diode

namespace eval numtank {
    # Junction rule values in um
    variable junction_rule {
        contact_inset 0.08 via1_inset 0.1 via1_least 0.26 ring_clear 1.0
    }
}

# Draws one sky130_fd_pr__diode_pw2nd_05v5, an n+ square of side um at (x, y)
# in the substrate, contacted over its whole area to li, met1 and met2, inside
# a closed P+ ring that ties the anode. The cathode leaves on met2 across the
# ring. Via2 is left to the caller, because it may not lie under a MIM's top
# plate.
proc numtank::junction {side x y} {
    variable rule
    variable junction_rule
    grid_check {junction} [list side $side x $x y $y]
    set via_inset [dict get $junction_rule via1_inset]
    set least [expr {[dict get $junction_rule via1_least] + 2 * $via_inset}]
    if {$side < $least - 1e-9} {
        fail "junction side $side um is too small for its contact (at least [snap $least] um)"
    }

    set x1 [expr {$x + $side}]
    set y1 [expr {$y + $side}]
    set inset [dict get $junction_rule contact_inset]
    set box [list $x $y $x1 $y1]

    # Diode with its contact up to met2
    rect ndiode {*}$box
    rect ndic [expr {$x + $inset}] [expr {$y + $inset}] [expr {$x1 - $inset}] [expr {$y1 - $inset}]
    rect locali {*}$box
    rect mcon [expr {$x + $inset}] [expr {$y + $inset}] [expr {$x1 - $inset}] [expr {$y1 - $inset}]
    rect metal1 {*}$box
    rect via1 [expr {$x + $via_inset}] [expr {$y + $via_inset}] [expr {$x1 - $via_inset}] [expr {$y1 - $via_inset}]
    rect metal2 {*}$box

    # Anode ring
    set clear [expr {[dict get $junction_rule ring_clear] + [dict get $rule tap_width]}]
    set ring [guard_ring p [expr {$x - $clear}] [expr {$y - $clear}] [expr {$x1 + $clear}] [expr {$y1 + $clear}]]

    set snapped [lmap value $box {snap $value}]
    return [dict create side $side area [expr {$side * $side}] perimeter [expr {4 * $side}] \
        diode $snapped li $snapped met1 $snapped met2 $snapped \
        ring [lmap value [dict get $ring outer] {snap $value}] ring_inner [dict get $ring inner]]
}
