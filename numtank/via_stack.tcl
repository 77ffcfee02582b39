# Via between two metals

# Magic's via types include the cut's own enclosure, so the drawn via is at
# least 0.26 um (via1) or 0.28 um (via2) wide and the metals add the rest.
proc numtank::via_stack {via x0 y0 x1 y1} {
    switch -- $via {
        via1 { set lower metal1; set upper metal2; set least 0.26; set over 0.03 }
        via2 { set lower metal2; set upper metal3; set least 0.28; set over 0.05 }
        default { fail "unknown via '$via' (known: via1, via2)" }
    }
    foreach {a b} {x0 x1 y0 y1} {
        set grow [expr {($least - ([set $b] - [set $a])) / 2.0}]
        if {$grow > 0} {
            set $a [expr {[set $a] - $grow}]
            set $b [expr {[set $b] + $grow}]
        }
    }
    rect $lower [expr {$x0 - $over}] [expr {$y0 - $over}] [expr {$x1 + $over}] [expr {$y1 + $over}]
    rect $upper [expr {$x0 - $over}] [expr {$y0 - $over}] [expr {$x1 + $over}] [expr {$y1 + $over}]
    rect $via $x0 $y0 $x1 $y1
}
