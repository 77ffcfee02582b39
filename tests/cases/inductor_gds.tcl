# Coil cases as GDS

source [file join [file dirname [info script]] layout_gds.tcl]

namespace eval inductor_gds {}

# Boundary of any outline, points given in um as a flat x y list
proc inductor_gds::polygon {layer datatype points} {
    set nm [lmap value $points {expr {round($value * 1000)}}]
    lappend nm {*}[lrange $nm 0 1]
    return [layout_gds::record 8 0][layout_gds::record 13 2 [binary format S $layer]][layout_gds::record 14 2 [binary format S $datatype]][layout_gds::record 16 3 [binary format I* $nm]][layout_gds::record 17 0]
}

# Label in um on a layer
proc inductor_gds::label {layer name x y} {
    return [layout_gds::label $layer $name [list [expr {round($x * 1000)}] [expr {round($y * 1000)}]]]
}

# Writes a one-cell library and returns its path
proc inductor_gds::write {path cell elements} {
    layout_gds::write $path [layout_gds::library $cell $elements]
    return $path
}

# A 10 um metal5 track from p at (0, 0) along x to (40, 0), at 45 degrees to
# (70, 30) and up to (70, 80), then a metal4 crossunder to (120, 80) and a
# metal5 lead to n at (150, 80). The diagonal edges sit 7.075 um in x from
# the centre line, 10 / sqrt(2) rounded up to the 5 nm grid. The first track
# is cut into rectangles, triangles and trapezoids, as Magic writes it.
proc inductor_gds::bend {path {parts {track crossunder lead vias labels}}} {
    set elements {}
    if {"track" in $parts} {
        foreach points {
            {-5 -5 42.075 -5 42.075 5 -5 5}
            {42.075 -5 52.075 5 42.075 5}
            {37.925 5 52.075 5 52.075 19.15}
            {52.075 5 75 27.925 60.85 27.925 52.075 19.15}
            {60.85 27.925 75 27.925 75 32.075 65 32.075}
            {65 32.075 75 32.075 75 85 65 85}
        } {
            lappend elements [polygon 72 20 $points]
        }
    }
    if {"crossunder" in $parts} {
        lappend elements [polygon 71 20 {65 75 125 75 125 85 65 85}]
    }
    if {"lead" in $parts} {
        lappend elements [polygon 72 20 {115 75 155 75 155 85 115 85}]
    }
    if {"vias" in $parts} {
        lappend elements [polygon 71 44 {66 76 74 76 74 84 66 84}] [polygon 71 44 {116 76 124 76 124 84 116 84}]
    }
    if {"labels" in $parts} {
        lappend elements [label 72 p 0 0] [label 72 n 150 80]
    }
    return [write $path bend $elements]
}

# A Manhattan square spiral of 10 um metal5, drawn as one outline, from p at
# (-20, -20) inward to (20, 50), a metal4 underpass out to (-50, 50) and a
# metal5 lead down to n at (-50, 0)
proc inductor_gds::square {path} {
    set winding {-25 -25 125 -25 125 125 -25 125 -25 15 85 15 85 85 15 85 15 45
        25 45 25 75 75 75 75 25 -15 25 -15 115 115 115 115 -15 -25 -15}
    set elements [list [polygon 72 20 $winding] \
        [polygon 71 20 {-55 45 25 45 25 55 -55 55}] \
        [polygon 72 20 {-55 -5 -45 -5 -45 55 -55 55}] \
        [polygon 71 44 {16 46 24 46 24 54 16 54}] \
        [polygon 71 44 {-54 46 -46 46 -46 54 -54 54}] \
        [label 72 p -20 -20] [label 72 n -50 0]]
    return [write $path square $elements]
}

# A straight metal5 strip 10 um wide from x = -5 to 205 um, with p at (0, 0)
# and n at (200, 0)
proc inductor_gds::strip {path} {
    return [write $path strip [list [polygon 72 20 {-5 -5 205 -5 205 5 -5 5}] \
        [label 72 p 0 0] [label 72 n 200 0]]]
}
