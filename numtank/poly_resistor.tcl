# Poly resistor

namespace eval numtank {
    # Resistor kinds with their Magic body type, width in um and kit subcircuit
    variable resistor_kinds {
        xhigh_po_0p35 {body uhrpoly width 0.35 model sky130_fd_pr__res_xhigh_po_0p35}
        high_po_1p41 {body xhrpoly width 1.41 model sky130_fd_pr__res_high_po_1p41}
    }

    # Resistor rule values in um
    variable resistor_rule {
        head 2.16 head_in_length 0.08 least_length 0.5 least_body 0.35
        mcon_inset 0.09 keepout 1.0
    }
}

# Draws one precision poly resistor whose body runs up from (x, y) with a
# contact head of poly, li, mcon and a met1 pad at each end. The kit counts
# 0.08 um of each head into l, so the body between the heads is drawn 0.16 um
# shorter than length, and Magic extracts l as length.
proc numtank::poly_resistor {kind length x y} {
    variable rule
    variable resistor_kinds
    variable resistor_rule
    if {![dict exists $resistor_kinds $kind]} {
        fail "unknown resistor kind '$kind' (known: [join [dict keys $resistor_kinds] {, }])"
    }
    grid_check resistor [list length $length x $x y $y]

    # Least length from the kit and from the body's own width rule
    set in_head [dict get $resistor_rule head_in_length]
    set least [expr {max([dict get $resistor_rule least_length], [dict get $resistor_rule least_body] + 2 * $in_head)}]
    if {$length < $least - 1e-9} {
        fail "resistor length $length um is under the least of [snap $least] um"
    }

    set body [dict get $resistor_kinds $kind body]
    set width [dict get $resistor_kinds $kind width]
    set head [dict get $resistor_rule head]
    set inset [dict get $resistor_rule mcon_inset]
    set x1 [expr {$x + $width}]
    set top [expr {$y + $length - 2 * $in_head}]

    # Body and the two heads
    rect $body $x $y $x1 $top
    set ends {}
    foreach {end h0 h1} [list bottom [expr {$y - $head}] $y top $top [expr {$top + $head}]] {
        rect xpc $x $h0 $x1 $h1
        rect locali $x $h0 $x1 $h1
        rect mcon [expr {$x + $inset}] [expr {$h0 + $inset}] [expr {$x1 - $inset}] [expr {$h1 - $inset}]
        rect metal1 $x $h0 $x1 $h1
        dict set ends $end [list [snap $x] [snap $h0] [snap $x1] [snap $h1]]
    }

    # Keep diffusion and other poly 1 um clear. The resist implant that Magic
    # grows reaches 0.46 um past a 0.35 um body and needs 0.325 um more to n+.
    set bbox [list [snap $x] [snap [expr {$y - $head}]] [snap $x1] [snap [expr {$top + $head}]]]
    set clear [dict get $resistor_rule keepout]
    lassign $bbox b0 b1 b2 b3
    set keepout [list [snap [expr {$b0 - $clear}]] [snap [expr {$b1 - $clear}]] [snap [expr {$b2 + $clear}]] [snap [expr {$b3 + $clear}]]]
    return [dict create kind $kind model [dict get $resistor_kinds $kind model] width $width length $length \
        ends $ends bbox $bbox keepout $keepout]
}
