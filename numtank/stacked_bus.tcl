# Stacked metal 4 and metal 5 bus

namespace eval numtank {
    # Bus rule values in um
    variable bus_rule {
        met5_width 1.6 met5_area 4.0 via4_least 1.18 met5_over_via4 0.12
    }
}

# Paints metal4 and metal5 over the box x0 y0 x1 y1 and joins them with via4
# over each box in vias. By default one via4 field fills the bus less the
# metal5 margin. A caller passes its own fields to keep via4 off a MIM's top
# plate, since Magic paints via4 over the plate's contact and so cuts the plate
# off its metal4. An empty list paints no via4. Returns the bus and its fields.
proc numtank::stacked_bus {x0 y0 x1 y1 {vias default}} {
    variable rule
    variable bus_rule
    foreach {name value} [list x0 $x0 y0 $y0 x1 $x1 y1 $y1] {
        if {![string is double -strict $value]} {
            fail "bus $name '$value' is not a number"
        }
    }
    set least [dict get $bus_rule met5_width]
    if {$x1 - $x0 < $least - 1e-9 || $y1 - $y0 < $least - 1e-9} {
        fail "bus $x0 $y0 $x1 $y1 is under the [snap $least] um metal5 width"
    }
    set area [dict get $bus_rule met5_area]
    if {($x1 - $x0) * ($y1 - $y0) < $area - 1e-9} {
        fail "bus $x0 $y0 $x1 $y1 is under the [format %g $area] um2 metal5 area"
    }
    set margin [dict get $bus_rule met5_over_via4]
    if {$vias eq "default"} {
        set vias [list [list [expr {$x0 + $margin}] [expr {$y0 + $margin}] [expr {$x1 - $margin}] [expr {$y1 - $margin}]]]
    }

    # Check every via4 field before painting
    set smallest [dict get $bus_rule via4_least]
    foreach field $vias {
        if {[llength $field] != 4} {
            fail "via4 field '$field' is not four numbers"
        }
        foreach value $field {
            if {![string is double -strict $value]} {
                fail "via4 field '$field' is not four numbers"
            }
        }
        lassign $field v0 v1 v2 v3
        if {$v2 - $v0 < $smallest - 1e-9 || $v3 - $v1 < $smallest - 1e-9} {
            fail "via4 field '$field' is under the [snap $smallest] um least via4"
        }
        if {$v0 < $x0 + $margin - 1e-9 || $v1 < $y0 + $margin - 1e-9 || $v2 > $x1 - $margin + 1e-9 || $v3 > $y1 - $margin + 1e-9} {
            fail "via4 field '$field' comes within [snap $margin] um of the bus edge"
        }
    }

    # Paint the metals and fields
    rect metal4 $x0 $y0 $x1 $y1
    rect metal5 $x0 $y0 $x1 $y1
    foreach field $vias {
        rect via4 {*}$field
    }
    return [dict create bus [lmap value [list $x0 $y0 $x1 $y1] {snap $value}] \
        vias [lmap field $vias {lmap value $field {snap $value}}]]
}
