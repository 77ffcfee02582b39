# Via tower

namespace eval numtank {
    # Least drawn via and metal beyond it in um, by the via's lower metal, and
    # each metal's least width in um and least area in um2
    variable tower_rule {
        metal1 {via via1 least 0.26 over 0.06 width 0.14 area 0.083}
        metal2 {via via2 least 0.28 over 0.06 width 0.14 area 0.0676}
        metal3 {via via3 least 0.32 over 0.06 width 0.3 area 0.24}
        metal4 {via via4 least 1.18 over 0.12 width 0.3 area 0.24}
        metal5 {width 1.6 area 4.0}
    }
}

# Paints every via from metal from up to metal to over the box x0 y0 x1 y1,
# each via grown about the box's centre to its least drawn width, with a pad of
# both its metals around it. A pad's shorter side grows until the pad meets
# its metal's area rule, so a tower of one via stands alone. Returns the pad
# of each metal.
proc numtank::via_tower {from to x0 y0 x1 y1} {
    variable rule
    variable tower_rule
    set metals [dict keys $tower_rule]
    foreach metal [list $from $to] {
        if {$metal ni $metals} {
            fail "unknown tower metal '$metal' (known: [join $metals {, }])"
        }
    }
    set bottom [lsearch $metals $from]
    set top [lsearch $metals $to]
    if {$top <= $bottom} {
        fail "via tower from $from to $to does not go up"
    }
    foreach {name value} [list x0 $x0 y0 $y0 x1 $x1 y1 $y1] {
        if {![string is double -strict $value]} {
            fail "via tower $name '$value' is not a number"
        }
    }
    if {$x1 < $x0 || $y1 < $y0} {
        fail "via tower box $x0 $y0 $x1 $y1 is turned inside out"
    }

    # Round each side up to an even count of grid steps, so that a pad centred
    # on the grid keeps its edges on the grid and its area
    set step [expr {2 * [dict get $rule grid]}]

    # Grow a box about its centre to a least side and a least area
    set grown {{x0 y0 x1 y1 least step {area 0}} {
        set cx [expr {($x0 + $x1) / 2.0}]
        set cy [expr {($y0 + $y1) / 2.0}]
        set w [expr {max($x1 - $x0, $least)}]
        set h [expr {max($y1 - $y0, $least)}]
        if {$w * $h < $area} {
            set long [expr {max($w, $h)}]
            set short [expr {$area / $long}]
            if {$short > $long} {
                set long [expr {sqrt($area)}]
                set short $long
            }
            if {$w < $h} {
                set w $short
                set h $long
            } else {
                set w $long
                set h $short
            }
        }
        set w [expr {ceil($w / $step - 1e-6) * $step}]
        set h [expr {ceil($h / $step - 1e-6) * $step}]
        list [expr {$cx - $w / 2.0}] [expr {$cy - $h / 2.0}] [expr {$cx + $w / 2.0}] [expr {$cy + $h / 2.0}]
    }}

    # Paint the vias and their pads
    set pads [dict create]
    for {set level $bottom} {$level < $top} {incr level} {
        set lower [lindex $metals $level]
        set upper [lindex $metals $level+1]
        set level_rule [dict get $tower_rule $lower]
        set via [apply $grown $x0 $y0 $x1 $y1 [dict get $level_rule least] $step]
        lassign $via v0 v1 v2 v3
        set over [dict get $level_rule over]
        foreach metal [list $lower $upper] {
            set pad [apply $grown [expr {$v0 - $over}] [expr {$v1 - $over}] [expr {$v2 + $over}] [expr {$v3 + $over}] \
                [dict get $tower_rule $metal width] $step [dict get $tower_rule $metal area]]
            rect $metal {*}$pad
            if {[dict exists $pads $metal]} {
                lassign [dict get $pads $metal] p0 p1 p2 p3
                lassign $pad q0 q1 q2 q3
                set pad [list [expr {min($p0, $q0)}] [expr {min($p1, $q1)}] [expr {max($p2, $q2)}] [expr {max($p3, $q3)}]]
            }
            dict set pads $metal $pad
        }
        rect [dict get $level_rule via] {*}$via
    }
    return [dict map {metal pad} $pads {lmap value $pad {snap $value}}]
}
