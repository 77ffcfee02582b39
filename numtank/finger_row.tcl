# Finger row of thick-oxide transistors

# Draws one row with shared diffusion at (x, y), the lower left corner of the
# diffusion. Gates of the letters in top_gates are contacted above the row, the
# others below, and each end dummy's gate is tied to its outer strip on li.
proc numtank::finger_row {kind width length order {x 0} {y 0} {top_gates {A D}}} {
    variable rule
    set layers [device $kind]
    foreach {name value} [list width $width length $length x $x y $y] {
        if {![string is double -strict $value]} {
            fail "finger $name '$value' is not a number"
        }
    }
    if {$width < [dict get $rule w_min]} {
        fail "finger width $width um is under the thick-oxide minimum of [dict get $rule w_min] um"
    }
    if {$length < [dict get $rule l_min]} {
        fail "gate length $length um is under the thick-oxide minimum of [dict get $rule l_min] um"
    }
    if {abs([snap $width] - $width) > 1e-9 || abs([snap $length] - $length) > 1e-9} {
        fail "finger width $width um and length $length um must lie on the [dict get $rule grid] um grid"
    }
    lassign [order_check $order] fingers roles

    set strip [dict get $rule strip]
    set cut [dict get $rule cut]
    set inset [dict get $rule cut_to_gate]
    set pitch [expr {$strip + $length}]
    set count [llength $fingers]

    # Left edge of each strip, one pitch apart
    set slots {}
    for {set index 0} {$index <= $count} {incr index} {
        lappend slots [expr {$x + $index * $pitch}]
    }
    set right [expr {[lindex $slots end] + $strip}]
    set top [expr {$y + $width}]
    set pad_low [expr {[dict get $rule poly_pad_gap] - 0.08}]
    set pad_high [expr {[dict get $rule poly_pad_gap] + $cut + [dict get $rule poly_pad_over]}]
    set half_cut [expr {$cut / 2.0}]

    # Diffusion and well
    rect [dict get $layers diff] $x $y $right $top
    if {[dict get $layers well] ne ""} {
        set over [dict get $rule nwell_over_diff]
        rect [dict get $layers well] [expr {$x - $over}] [expr {$y - $over}] [expr {$right + $over}] [expr {$top + $over}]
    }

    # Source and drain strips up to metal 1
    set strips {}
    for {set index 0} {$index <= $count} {incr index} {
        set left [lindex $slots $index]
        set c0 [expr {$left + $inset}]
        set c1 [expr {$c0 + $cut}]
        rect [dict get $layers contact] $c0 [expr {$y + 0.08}] $c1 [expr {$top - 0.08}]
        rect locali $c0 $y $c1 $top
        rect mcon $c0 [expr {$y + 0.08}] $c1 [expr {$top - 0.08}]
        rect metal1 [expr {$c0 - 0.045}] $y [expr {$c1 + 0.045}] $top
        lappend strips [list [snap [expr {$c0 - 0.045}]] [snap [expr {$c1 + 0.045}]] [lindex $roles $index]]
    }

    # Gates with their contact pads
    set gates {}
    for {set index 0} {$index < $count} {incr index} {
        set letter [lindex $fingers $index]
        set g0 [expr {[lindex $slots $index] + $strip}]
        set g1 [expr {$g0 + $length}]
        set centre [expr {($g0 + $g1) / 2.0}]
        rect poly $g0 [expr {$y - $pad_high}] $g1 [expr {$top + $pad_high}]
        if {$letter in $top_gates} {
            set p0 [expr {$top + $pad_low}]
            set p1 [expr {$top + $pad_high}]
            set c0 [expr {$top + [dict get $rule poly_pad_gap]}]
        } else {
            set p0 [expr {$y - $pad_high}]
            set p1 [expr {$y - $pad_low}]
            set c0 [expr {$y - [dict get $rule poly_pad_gap] - $cut}]
        }
        set c1 [expr {$c0 + $cut}]
        rect pc [expr {$centre - $half_cut}] $c0 [expr {$centre + $half_cut}] $c1
        rect locali [expr {$centre - $half_cut}] $p0 [expr {$centre + $half_cut}] $p1
        if {$letter eq "D"} {
            # Tie the dummy gate to its outer strip on li
            set outer [expr {$index == 0 ? 0 : $count}]
            set s0 [expr {[lindex $slots $outer] + $inset}]
            rect locali $s0 [expr {min($p0, $y)}] [expr {$s0 + $cut}] [expr {max($p1, $top)}]
            rect locali [expr {min($s0, $centre - $half_cut)}] $p0 [expr {max($s0 + $cut, $centre + $half_cut)}] $p1
        } else {
            rect mcon [expr {$centre - $half_cut}] $c0 [expr {$centre + $half_cut}] $c1
            rect metal1 [expr {$centre - $half_cut - 0.03}] [expr {$c0 - 0.1}] [expr {$centre + $half_cut + 0.03}] [expr {$c1 + 0.1}]
        }
        lappend gates [list $letter [snap $centre] [expr {$letter in $top_gates ? "top" : "bottom"}]]
    }

    return [dict create kind $kind width $width length $length pitch [snap $pitch] \
        order $fingers strips $strips gates $gates \
        diff [list [snap $x] [snap $y] [snap $right] [snap $top]] \
        pad_top [list [snap [expr {$top + [dict get $rule poly_pad_gap] - 0.1}]] [snap [expr {$top + [dict get $rule poly_pad_gap] + $cut + 0.1}]]] \
        pad_bottom [list [snap [expr {$y - [dict get $rule poly_pad_gap] - $cut - 0.1}]] [snap [expr {$y - [dict get $rule poly_pad_gap] + 0.1}]]] \
        extent [list [snap [expr {$x - 0.0}]] [snap [expr {$y - $pad_high}]] [snap $right] [snap [expr {$top + $pad_high}]]]]
}
