# Guard ring

# Draws a closed ring of tap whose outer edge is the box x0 y0 x1 y1, with
# contacts, li and metal 1 over its whole length. Kind p is a P+ substrate ring,
# kind n an N+ ring inside its own N-well.
proc numtank::guard_ring {kind x0 y0 x1 y1} {
    variable rule
    switch -- $kind {
        p { set tap mvpsd; set contact mvpsc }
        n { set tap mvnsd; set contact mvnsc }
        default { fail "unknown ring kind '$kind' (known: p, n)" }
    }
    set width [dict get $rule tap_width]
    if {$x1 - $x0 < 4 * $width || $y1 - $y0 < 4 * $width} {
        fail "ring box [expr {$x1 - $x0}] x [expr {$y1 - $y0}] um is too small for a [snap $width] um ring"
    }
    set inset [expr {($width - [dict get $rule cut]) / 2.0}]

    # Four sides, each with every ring layer
    set sides [list \
        south [list $x0 $y0 $x1 [expr {$y0 + $width}]] \
        north [list $x0 [expr {$y1 - $width}] $x1 $y1] \
        west [list $x0 $y0 [expr {$x0 + $width}] $y1] \
        east [list [expr {$x1 - $width}] $y0 $x1 $y1]]
    foreach {side box} $sides {
        lassign $box a b c d
        rect $tap $a $b $c $d
        rect $contact [expr {$a + $inset}] [expr {$b + $inset}] [expr {$c - $inset}] [expr {$d - $inset}]
        rect locali $a $b $c $d
        rect mcon [expr {$a + $inset}] [expr {$b + $inset}] [expr {$c - $inset}] [expr {$d - $inset}]
        rect metal1 $a $b $c $d
    }
    if {$kind eq "n"} {
        set over [dict get $rule nwell_over_tap]
        rect nwell [expr {$x0 - $over}] [expr {$y0 - $over}] [expr {$x1 + $over}] [expr {$y1 + $over}]
    }
    return [dict create kind $kind outer [list $x0 $y0 $x1 $y1] \
        inner [list [snap [expr {$x0 + $width}]] [snap [expr {$y0 + $width}]] [snap [expr {$x1 - $width}]] [snap [expr {$y1 - $width}]]]]
}
