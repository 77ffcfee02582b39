# Spiral generator tests

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] helpers.tcl]
foreach part {gds_read polygon_rects polygon_pieces} {
    source [file join $::project checks layout $part.tcl]
}
lappend auto_path [file join $::project numtank]
package require numtank

# Reads a coil cell through the project's GDS reader, with the points in um
proc spiral_gds_read {path cell} {
    set layout [layout::gds_read $path $cell polygons]
    set shapes [dict map {key polygons} [dict get $layout shapes] {
        lmap polygon $polygons {lmap value $polygon {expr {$value / 1000.0}}}
    }]
    set texts [lmap text [dict get $layout texts] {
        lassign $text string key x y
        list $string $key [expr {$x / 1000.0}] [expr {$y / 1000.0}]
    }]
    return [dict create shapes $shapes texts $texts]
}

set ::spiral_ref {plain 3.5 150 15 2}
set ::spiral_vco {symmetric 3 205 25 2}

# Calls one spiral command in a fresh cell inside Magic, after the setup
# lines, and returns {ok|refused message painted-layers}
proc spiral_try {command {setup ""}} {
    set output [magic_run [string map [list @PATH@ [file join $::project numtank] @SETUP@ $setup @COMMAND@ $command] {
        lappend auto_path @PATH@
        package require numtank
        @SETUP@
        cellname rename (UNNAMED) trial
        load trial
        set status [catch {@COMMAND@} message]
        box values -1000um -1000um 1000um 1000um
        select area
        puts "RESULT [list [expr {$status ? {refused} : {ok}}] [expr {$status ? $message : {}}] [lindex [what -list] 0]]"
    }]]
    if {![regexp -line {^RESULT (.*)$} $output - result]} {
        error "no result from Magic: $output"
    }
    return $result
}

# Refused: one numtank line naming the fault, and nothing painted
proc spiral_refusal {command pattern {setup ""}} {
    lassign [spiral_try $command $setup] state message layers
    return [list $state [regexp -- $pattern $message] [string match "numtank: *" $message] \
        [expr {[string first "\n" $message] < 0}] [llength $layers]]
}

# Draws one spiral command in a fresh cell and returns a dict of what it
# returned, the layer that Magic finds under each label, the ports in order,
# the count of extracted nodes, the full-rule DRC count and reasons, and the
# GDS read back. Each case is drawn once.
proc spiral_case {name command} {
    if {[info exists ::spiral_cases($name)]} {
        return $::spiral_cases($name)
    }
    set cell spiral_[pid]_$name
    set output [magic_run [string map [list @PATH@ [file join $::project numtank] @SCRATCH@ $::scratch \
        @CELL@ $cell @COMMAND@ $command] {
        lappend auto_path @PATH@
        package require numtank
        cd @SCRATCH@
        cellname rename (UNNAMED) @CELL@
        load @CELL@
        set drawn [@COMMAND@]

        # Read the label under each label point
        set found {}
        dict for {label point} [dict get $drawn labels] {
            lassign $point px py
            box values [expr {$px - 0.005}]um [expr {$py - 0.005}]um [expr {$px + 0.005}]um [expr {$py + 0.005}]um
            select clear
            select area
            lappend found $label [lindex [what -list] 1]
        }
        select clear
        set ports {}
        for {set index 1} {$index <= 3} {incr index} {
            if {[catch {port $index name} port] || $port eq ""} { break }
            lappend ports $port
        }

        # Count the extracted nodes
        extract all
        set handle [open @CELL@.ext r]
        set nodes [regexp -all -line {^node } [read $handle]]
        close $handle
        file delete @CELL@.ext

        # Write the layout, then check the full rules as signoff does
        gds write @CELL@.gds
        select top cell
        drc euclidean on
        drc style drc(full)
        drc check
        drc catchup
        set errors [drc list count total]
        set reasons [dict keys [drc listall why]]
        puts "RESULT [list drawn $drawn labels $found ports $ports nodes $nodes errors $errors reasons $reasons]"
    }]]
    if {![regexp -line {^RESULT (.*)$} $output - result]} {
        error "no result from Magic: $output"
    }
    set gds [file join $::scratch $cell.gds]
    dict set result gds [spiral_gds_read $gds $cell]
    file delete $gds
    set ::spiral_cases($name) $result
    return $result
}

# Sums the area of polygons {x y ...} in um2
proc spiral_area {polygons} {
    set total 0.0
    foreach polygon $polygons {
        set sum 0.0
        set count [llength $polygon]
        for {set i 0} {$i < $count} {incr i 2} {
            set j [expr {($i + 2) % $count}]
            set sum [expr {$sum + [lindex $polygon $i] * [lindex $polygon $j+1] - [lindex $polygon $j] * [lindex $polygon $i+1]}]
        }
        set total [expr {$total + abs($sum) / 2.0}]
    }
    return $total
}

# Counts the polygon edges that are neither Manhattan nor 45 degrees, and
# the vertices off the 5 nm grid
proc spiral_edge_faults {polygons} {
    set angles 0
    set grid 0
    foreach polygon $polygons {
        set count [llength $polygon]
        for {set i 0} {$i < $count} {incr i 2} {
            set j [expr {($i + 2) % $count}]
            set dx [expr {abs([lindex $polygon $j] - [lindex $polygon $i])}]
            set dy [expr {abs([lindex $polygon $j+1] - [lindex $polygon $i+1])}]
            if {$dx > 1e-6 && $dy > 1e-6 && abs($dx - $dy) > 1e-6} { incr angles }
            foreach value [lrange $polygon $i $i+1] {
                if {abs(round($value / 0.005) * 0.005 - $value) > 1e-6} { incr grid }
            }
        }
    }
    return [list $angles $grid]
}

# Returns the merged x intervals where polygons cross the line y = at
proc spiral_cut {polygons at} {
    set pieces {}
    foreach polygon $polygons {
        set crossings {}
        set count [llength $polygon]
        for {set i 0} {$i < $count} {incr i 2} {
            set j [expr {($i + 2) % $count}]
            lassign [lrange $polygon $i $i+1] ax ay
            lassign [lrange $polygon $j $j+1] bx by
            if {($ay < $at && $by > $at) || ($ay > $at && $by < $at)} {
                lappend crossings [expr {$ax + ($at - $ay) * ($bx - $ax) / ($by - $ay)}]
            }
        }
        foreach {x0 x1} [lsort -real $crossings] {
            lappend pieces [list $x0 $x1]
        }
    }
    set merged {}
    foreach piece [lsort -real -index 0 $pieces] {
        lassign $piece x0 x1
        if {[llength $merged] && $x0 <= [lindex $merged end 1] + 1e-6} {
            lset merged end 1 [expr {max([lindex $merged end 1], $x1)}]
        } else {
            lappend merged [list $x0 $x1]
        }
    }
    return [lmap piece $merged {lmap value $piece {format %.3f $value}}]
}

# Reads the tracks that cross the horizontal through the centre as
# {left-count right-count widths gaps outer-edges}
proc spiral_tracks {result} {
    lassign [dict get $result drawn centre] cx cy
    set cut [spiral_cut [dict get $result gds shapes 72/20] [expr {$cy + 0.0025}]]
    set left 0
    set right 0
    set widths {}
    set gaps {}
    foreach piece $cut {
        lassign $piece x0 x1
        if {$x1 <= $cx} { incr left } elseif {$x0 >= $cx} { incr right }
        lappend widths [format %.3f [expr {$x1 - $x0}]]
    }
    for {set i 1} {$i < [llength $cut]} {incr i} {
        set gap [format %.3f [expr {[lindex $cut $i 0] - [lindex $cut $i-1 1]}]]
        if {$gap < 10} { lappend gaps $gap }
    }
    return [list $left $right [lsort -unique $widths] [lsort -unique $gaps] \
        [format %.3f [expr {[lindex $cut 0 0] - $cx}]] [format %.3f [expr {[lindex $cut end 1] - $cx}]]]
}

# Compares the metal5 area with width times the centre line, plus a width
# square for the two square ends of each run. Rounding each 45-degree side's
# offset up to the grid widens it by under 0.005 sqrt(2) um, so the drawn
# area may exceed the figure by at most that much per um of centre line.
proc spiral_area_error {result} {
    set path [dict get $result drawn path]
    set width [dict get $path width]
    set length [dict get $path length metal5]
    set expected [expr {$width * $length + [llength [dict get $path met5]] * $width * $width}]
    set area [spiral_area [dict get $result gds shapes 72/20]]
    set excess [expr {$area - $expected}]
    return [list [expr {$excess >= -0.01}] [expr {$excess <= 0.005 * sqrt(2.0) * $length}] [format %.4f [expr {$excess / $expected * 100}]]]
}

# Lists each label as {name on-metal5 at-its-point text-layer}
proc spiral_label_places {result} {
    set path [dict get $result drawn path]
    lassign [dict get $result drawn centre] cx cy
    set wanted [list p [dict get $path ends p] n [dict get $path ends n] ct [dict get $path tap]]
    set rows {}
    foreach {name point} $wanted {
        lassign $point px py
        set layers [lmap label [dict get $result labels $name] {lindex $label 1}]
        set text [lsearch -inline -index 0 [dict get $result gds texts] $name]
        lassign $text - layer tx ty
        lappend rows [list $name [expr {$layers eq "metal5"}] \
            [expr {abs($tx - $px - $cx) < 1e-6 && abs($ty - $py - $cy) < 1e-6}] $layer]
    }
    return $rows
}

# Lists the centre-line faults of a path: vertices off the grid and
# segments neither Manhattan nor exactly 45 degrees
proc spiral_path_faults {path} {
    set grid 0
    set angles 0
    foreach segment [dict get $path segments] {
        lassign $segment metal ax ay bx by
        foreach value [list $ax $ay $bx $by] {
            if {abs(round($value / 0.005) * 0.005 - $value) > 1e-9} { incr grid }
        }
        set dx [expr {abs($bx - $ax)}]
        set dy [expr {abs($by - $ay)}]
        if {$dx > 1e-9 && $dy > 1e-9 && $dx != $dy} { incr angles }
    }
    return [list $grid $angles]
}

# Returns the corners of a centre line given as segments, with the points
# where only the metal changes left out
proc spiral_corners {segments} {
    set points [list [lrange [lindex $segments 0] 1 2]]
    foreach segment $segments {
        lappend points [lrange $segment 3 4]
    }
    set corners [list [lindex $points 0]]
    for {set i 1} {$i < [llength $points] - 1} {incr i} {
        lassign [lindex $corners end] ax ay
        lassign [lindex $points $i] bx by
        lassign [lindex $points $i+1] cx cy
        if {abs(($bx - $ax) * ($cy - $by) - ($by - $ay) * ($cx - $bx)) > 1e-9} {
            lappend corners [lindex $points $i]
        }
    }
    lappend corners [lindex $points end]
    return $corners
}

# Runs one spiral_path call with the metal5 rule lowered, so that the metal4
# rule is the one that binds, and returns ok or the refusal
proc spiral_path_low {args} {
    set kept $numtank::spiral_rule
    dict set numtank::spiral_rule met5_width 0.1
    dict set numtank::spiral_rule met5_space 0.1
    set status [catch {numtank::spiral_path {*}$args} message]
    set numtank::spiral_rule $kept
    return [expr {$status ? $message : "ok"}]
}

set lowered {dict set numtank::spiral_rule met5_width 0.1; dict set numtank::spiral_rule met5_space 0.1}

puts "checking the spiral centre lines"

test spiral-path-grid-angles {both coils keep every vertex on the grid and every segment Manhattan or exactly 45 degrees} -body {
    list [spiral_path_faults [numtank::spiral_path {*}$::spiral_ref]] [spiral_path_faults [numtank::spiral_path {*}$::spiral_vco]]
} -result {{0 0} {0 0}}

test spiral-path-vco-points {the VCO coil's ends sit 54 um apart on the bottom flat, the core's pad pitch, with the tap on the axis of the inner turn} -body {
    set path [numtank::spiral_path {*}$::spiral_vco]
    list [dict get $path ends] [dict get $path tap] [dict get $path rings] [dict get $path inner]
} -result {{p {-27.000 -192.500} n {27.000 -192.500}} {0.000 138.500} {192.500 165.500 138.500} 126.000}

test spiral-path-mirror {the symmetric centre line read from n back to p is its own mirror image} -body {
    set path [numtank::spiral_path {*}$::spiral_vco]
    set line [spiral_corners [dict get $path segments]]
    set mirrored [lreverse [lmap point $line {
        lassign $point px py
        list [format %.3f [expr {0.0 - $px}]] $py
    }]]
    list [llength $line] [expr {$line eq $mirrored}]
} -result {34 1}

test spiral-path-halves-balanced {each half of the symmetric coil, p to ct and ct to n, passes under on metal4 for the same length} -body {
    set path [numtank::spiral_path {*}$::spiral_vco]
    set total [expr {[dict get $path length metal5] + [dict get $path length metal4]}]
    set walked 0.0
    set halves {0.0 0.0}
    foreach segment [dict get $path segments] {
        lassign $segment metal ax ay bx by
        set piece [expr {hypot($bx - $ax, $by - $ay)}]
        if {$metal eq "metal4"} {
            set half [expr {$walked < $total / 2.0 ? 0 : 1}]
            lset halves $half [expr {[lindex $halves $half] + $piece}]
        }
        set walked [expr {$walked + $piece}]
    }
    list [llength [dict get $path met4]] [lmap value $halves {format %.3f $value}]
} -result {2 {75.204 75.204}}

test spiral-path-lengths {the lengths on each metal are the sums of the segments, and the referenced tap lies at half the centre line} -body {
    set path [numtank::spiral_path {*}$::spiral_ref]
    set sums [dict create metal5 0.0 metal4 0.0]
    set walked 0.0
    set at ""
    lassign [dict get $path tap] tx ty
    foreach segment [dict get $path segments] {
        lassign $segment metal ax ay bx by
        set piece [expr {hypot($bx - $ax, $by - $ay)}]
        dict set sums $metal [expr {[dict get $sums $metal] + $piece}]
        set along [expr {($tx - $ax) * ($bx - $ax) + ($ty - $ay) * ($by - $ay)}]
        set across [expr {abs(($tx - $ax) * ($by - $ay) - ($ty - $ay) * ($bx - $ax)) / $piece}]
        if {$at eq "" && $across < 0.005 && $along >= 0 && $along <= $piece * $piece} {
            set at [expr {$walked + $along / $piece}]
        }
        set walked [expr {$walked + $piece}]
    }
    list [expr {abs([dict get $sums metal5] - [dict get $path length metal5]) < 1e-3}] \
        [expr {abs([dict get $sums metal4] - [dict get $path length metal4]) < 1e-3}] \
        [expr {$at ne "" && abs($at - $walked / 2.0) < 0.01}] [expr {abs([lindex [dict get $path tap] 0]) > 1}]
} -result {1 1 1 1}

test spiral-path-landings {every metal4 run lands on a via4 box the width less the metal5 margin, centred on each end} -body {
    set faults 0
    set count 0
    foreach style [list $::spiral_ref $::spiral_vco] {
        set path [numtank::spiral_path {*}$style]
        set side [expr {[dict get $path width] - 0.24}]
        foreach crossing [dict get $path met4] {
            foreach box [dict get $crossing landings] point [list [lindex [dict get $crossing line] 0] [lindex [dict get $crossing line] end]] {
                lassign $box b0 b1 b2 b3
                lassign $point px py
                incr count
                if {abs($b2 - $b0 - $side) > 1e-6 || abs($b3 - $b1 - $side) > 1e-6 \
                    || abs(($b0 + $b2) / 2.0 - $px) > 1e-6 || abs(($b1 + $b3) / 2.0 - $py) > 1e-6} {
                    incr faults
                }
            }
        }
    }
    list $count $faults
} -result {6 0}

test spiral-path-half-turn {a plain spiral of half a turn is drawn, and one of no turns is refused} -body {
    list [catch {numtank::spiral_path plain 0.5 50 5 2}] [catch {numtank::spiral_path plain 0 50 5 2} message] $message
} -result {0 1 {numtank: plain spiral turns 0 is not a positive multiple of 0.5}}

test spiral-path-met4-width {with metal5 lowered in the rules, a 0.29 um crossunder is refused and 0.3 um passes} -body {
    list [spiral_path_low plain 1 20 0.29 0.4] [spiral_path_low plain 1 20 0.3 0.4]
} -result {{numtank: spiral width 0.29 um is under the metal4 least width of 0.3 um, and the coil crosses on metal4} ok}

test spiral-path-met4-spacing {with metal5 lowered, a 0.29 um spacing is refused and 0.3 um passes on a 3 um track} -body {
    list [spiral_path_low plain 1 40 3 0.29] [spiral_path_low plain 1 40 3 0.3]
} -result {{numtank: spiral spacing 0.29 um is under the metal4 least spacing of 0.3 um, and the coil crosses on metal4} ok}

test spiral-path-met4-wide {with metal5 lowered, a 3.01 um track needs the 0.4 um wide-metal4 spacing, and 3 um does not} -body {
    list [spiral_path_low plain 1 40 3.01 0.39] [spiral_path_low plain 1 40 3 0.39]
} -result {{numtank: spiral spacing 0.39 um is under the metal4 least spacing of 0.4 um, and the coil crosses on metal4} ok}

test spiral-path-no-met4 {a symmetric coil of one turn draws no metal4, so only the metal5 rule binds} -body {
    list [spiral_path_low symmetric 1 20 0.29 0.4] [llength [dict get [numtank::spiral_path symmetric 1 30 5 2] met4]]
} -result {ok 0}

puts "refusing bad spiral inputs"

test spiral-unknown-style {an unknown style is refused} -body {
    spiral_refusal {numtank::spiral square 3 205 25 2} {unknown spiral style 'square'}
} -result {refused 1 1 1 0}

test spiral-turns-not-number {turns that are not a number are refused} -body {
    spiral_refusal {numtank::spiral symmetric three 205 25 2} {turns 'three' is not a number}
} -result {refused 1 1 1 0}

test spiral-turns-infinite {infinite turns are refused as not a number} -body {
    spiral_refusal {numtank::spiral plain Inf 205 25 2} {turns 'Inf' is not a number}
} -result {refused 1 1 1 0}

test spiral-radius-garbled {a radius written with its unit is refused} -body {
    spiral_refusal {numtank::spiral symmetric 3 205um 25 2} {radius '205um' is not a number}
} -result {refused 1 1 1 0}

test spiral-width-empty {an empty width is refused} -body {
    spiral_refusal {numtank::spiral symmetric 3 205 {} 2} {width '' is not a number}
} -result {refused 1 1 1 0}

test spiral-spacing-list {a spacing of two numbers is refused} -body {
    spiral_refusal {numtank::spiral plain 3.5 150 15 {2 3}} {spacing '2 3' is not a number}
} -result {refused 1 1 1 0}

test spiral-symmetric-half-turn {a symmetric coil of 3.5 turns is refused} -body {
    spiral_refusal {numtank::spiral symmetric 3.5 205 25 2} {3.5 turns cannot be symmetric, which holds whole turns only}
} -result {refused 1 1 1 0}

test spiral-symmetric-none {a symmetric coil of no turns is refused} -body {
    spiral_refusal {numtank::spiral symmetric 0 205 25 2} {symmetric spiral turns 0 is under one turn}
} -result {refused 1 1 1 0}

test spiral-plain-quarter {a plain spiral of 3.25 turns is refused} -body {
    spiral_refusal {numtank::spiral plain 3.25 150 15 2} {turns 3.25 is not a positive multiple of 0.5}
} -result {refused 1 1 1 0}

test spiral-plain-negative {a plain spiral of -0.5 turns is refused} -body {
    spiral_refusal {numtank::spiral plain -0.5 150 15 2} {turns -0.5 is not a positive multiple of 0.5}
} -result {refused 1 1 1 0}

test spiral-width-under {a width of 1.59 um, just under metal5's 1.6 um, is refused} -body {
    spiral_refusal {numtank::spiral symmetric 2 40 1.59 1.6} {width 1.59 um is under the metal5 least width of 1.6 um}
} -result {refused 1 1 1 0}

test spiral-spacing-under {a spacing of 1.59 um, just under metal5's 1.6 um, is refused} -body {
    spiral_refusal {numtank::spiral plain 2.5 60 1.6 1.59} {spacing 1.59 um is under the metal5 least spacing of 1.6 um}
} -result {refused 1 1 1 0}

test spiral-shunt-met4 {with metal5 lowered, a 0.29 um coil with a metal4 shunt is refused though it has no crossing} -body {
    spiral_refusal {numtank::spiral symmetric 1 20 0.29 0.4 -shunt 1} {width 0.29 um is under the metal4 least width of 0.3 um, and the shunt is metal4} $::lowered
} -result {refused 1 1 1 0}

test spiral-shunt-met4-inside {with metal5 lowered, a 0.3 um coil with a metal4 shunt is drawn} -body {
    lindex [spiral_try {numtank::spiral symmetric 1 20 0.3 0.4 -shunt 1} $::lowered] 0
} -result ok

test spiral-width-odd-step {a width of 15.005 um, on the grid but not a whole 0.01 um, is refused} -body {
    spiral_refusal {numtank::spiral plain 3.5 150 15.005 2} {width 15.005 um must be a multiple of 0.010 um}
} -result {refused 1 1 1 0}

test spiral-radius-off-grid {a radius off the 5 nm grid is refused} -body {
    spiral_refusal {numtank::spiral symmetric 3 205.001 25 2} {radius 205.001 um must lie on the 0.005 um grid}
} -result {refused 1 1 1 0}

test spiral-opening-closed {three 25 um turns at 2 um in a radius of 79 um close the inner opening} -body {
    spiral_refusal {numtank::spiral symmetric 3 79 25 2} {closes its inner opening in a radius of 79 um \(inner radius 0.000 um\)}
} -result {refused 1 1 1 0}

test spiral-opening-just-open {a radius of 79.005 um leaves an opening, which is then refused as too small for the crossings} -body {
    spiral_refusal {numtank::spiral symmetric 3 79.005 25 2} {too small for the crossings}
} -result {refused 1 1 1 0}

test spiral-vco-under-least {the VCO coil 5 nm under its least radius is refused, naming that radius} -body {
    set least [dict get [numtank::spiral_path {*}$::spiral_vco] least_radius]
    set radius [format %.3f [expr {$least - 0.005}]]
    spiral_refusal "numtank::spiral symmetric 3 $radius 25 2 -shunt 1" "too small for the crossings.*at least $least um"
} -result {refused 1 1 1 0}

test spiral-ref-under-least {the referenced spiral 5 nm under its least radius is refused, naming that radius} -body {
    set least [dict get [numtank::spiral_path {*}$::spiral_ref] least_radius]
    set radius [format %.3f [expr {$least - 0.005}]]
    spiral_refusal "numtank::spiral plain 3.5 $radius 15 2" "too small for the underpass.*at least $least um"
} -result {refused 1 1 1 0}

test spiral-unknown-option {an unknown option is refused} -body {
    spiral_refusal {numtank::spiral symmetric 3 205 25 2 -mirror 1} {unknown spiral option '-mirror'}
} -result {refused 1 1 1 0}

test spiral-option-unpaired {an option without its value is refused} -body {
    spiral_refusal {numtank::spiral symmetric 3 205 25 2 -x} {option '-x' has no value}
} -result {refused 1 1 1 0}

test spiral-shunt-not-flag {a shunt flag of 2 is refused} -body {
    spiral_refusal {numtank::spiral symmetric 3 205 25 2 -shunt 2} {-shunt '2' is not 0 or 1}
} -result {refused 1 1 1 0}

test spiral-labels-not-flag {a labels flag of yes is refused} -body {
    spiral_refusal {numtank::spiral symmetric 3 205 25 2 -labels yes} {-labels 'yes' is not 0 or 1}
} -result {refused 1 1 1 0}

test spiral-x-not-number {a centre x that is not a number is refused} -body {
    spiral_refusal {numtank::spiral symmetric 3 205 25 2 -x left} {x 'left' is not a number}
} -result {refused 1 1 1 0}

test spiral-y-off-grid {a centre y off the grid is refused} -body {
    spiral_refusal {numtank::spiral symmetric 3 205 25 2 -y 0.001} {y 0.001 um must lie on the 0.005 um grid}
} -result {refused 1 1 1 0}

test spiral-missing-input {a call without its spacing fails and paints nothing} -body {
    lassign [spiral_try {numtank::spiral symmetric 3 205 25}] state message layers
    list $state [string match "wrong # args*" $message] [llength $layers]
} -result {refused 1 0}

puts "drawing the referenced spiral (plain, 3.5 turns, radius 150 um, 15 um at 2 um)"

test spiral-ref-drc {the referenced spiral is clean in Magic's full rules} -body {
    set result [spiral_case ref "numtank::spiral $::spiral_ref -x 10 -y -20"]
    list [dict get $result errors] [dict get $result reasons]
} -result {0 {}}

test spiral-ref-bbox {the referenced spiral spans 2 x 150 um across its flats, with the n landing one pitch above the top} -body {
    dict get [spiral_case ref "numtank::spiral $::spiral_ref -x 10 -y -20"] drawn bbox
} -result {-140.000 -170.000 160.000 147.000}

test spiral-ref-tracks {the horizontal through the centre crosses 3 tracks on the left and 4 on the right, 15 um wide at 2 um, edges at 150 um} -body {
    spiral_tracks [spiral_case ref "numtank::spiral $::spiral_ref -x 10 -y -20"]
} -result {3 4 15.000 2.000 -150.000 150.000}

test spiral-ref-area {the referenced spiral's metal5 area agrees with width times centre line} -body {
    lrange [spiral_area_error [spiral_case ref "numtank::spiral $::spiral_ref -x 10 -y -20"]] 0 1
} -result {1 1}

test spiral-ref-underpass-area {the underpass's metal4 area is the width times its centre line, plus a width square} -body {
    set result [spiral_case ref "numtank::spiral $::spiral_ref -x 10 -y -20"]
    set path [dict get $result drawn path]
    set expected [expr {15 * [dict get $path length metal4] + 15 * 15}]
    format %.3f [expr {[spiral_area [dict get $result gds shapes 71/20]] - $expected}]
} -result 0.000

test spiral-ref-edges {every metal5 and metal4 edge of the referenced spiral is Manhattan or 45 degrees, on the grid} -body {
    set shapes [dict get [spiral_case ref "numtank::spiral $::spiral_ref -x 10 -y -20"] gds shapes]
    list [spiral_edge_faults [dict get $shapes 72/20]] [spiral_edge_faults [dict get $shapes 71/20]]
} -result {{0 0} {0 0}}

test spiral-ref-labels {p, n and ct sit on metal5 at the path's ends and tap, and are ports in that order} -body {
    set result [spiral_case ref "numtank::spiral $::spiral_ref -x 10 -y -20"]
    list [spiral_label_places $result] [dict get $result ports]
} -result {{{p 1 1 72/5} {n 1 1 72/5} {ct 1 1 72/5}} {p n ct}}

test spiral-ref-connected {the referenced spiral extracts as one net through its underpass} -body {
    dict get [spiral_case ref "numtank::spiral $::spiral_ref -x 10 -y -20"] nodes
} -result 1

puts "drawing the VCO coil (symmetric, 3 turns, radius 205 um, 25 um at 2 um, met4 shunt)"

test spiral-vco-drc {the VCO coil is clean in Magic's full rules} -body {
    set result [spiral_case vco "numtank::spiral $::spiral_vco -shunt 1"]
    list [dict get $result errors] [dict get $result reasons]
} -result {0 {}}

test spiral-vco-bbox {the VCO coil is 410 um across its flats} -body {
    dict get [spiral_case vco "numtank::spiral $::spiral_vco -shunt 1"] drawn bbox
} -result {-205.000 -205.000 205.000 205.000}

test spiral-vco-tracks {the horizontal through the centre crosses 3 tracks each side, 25 um wide at 2 um, edges at 205 um} -body {
    spiral_tracks [spiral_case vco "numtank::spiral $::spiral_vco -shunt 1"]
} -result {3 3 25.000 2.000 -205.000 205.000}

test spiral-vco-area {the VCO coil's metal5 area agrees with width times centre line} -body {
    lrange [spiral_area_error [spiral_case vco "numtank::spiral $::spiral_vco -shunt 1"]] 0 1
} -result {1 1}

test spiral-vco-shunt-mirror {the shunt opened at each crossing is the winding's mirror image, so its metal4 area equals metal5's} -body {
    set shapes [dict get [spiral_case vco "numtank::spiral $::spiral_vco -shunt 1"] gds shapes]
    format %.3f [expr {[spiral_area [dict get $shapes 71/20]] - [spiral_area [dict get $shapes 72/20]]}]
} -result 0.000

test spiral-vco-edges {every metal5 and metal4 edge of the VCO coil is Manhattan or 45 degrees, on the grid} -body {
    set shapes [dict get [spiral_case vco "numtank::spiral $::spiral_vco -shunt 1"] gds shapes]
    list [spiral_edge_faults [dict get $shapes 72/20]] [spiral_edge_faults [dict get $shapes 71/20]]
} -result {{0 0} {0 0}}

test spiral-vco-labels {p, n and ct sit on metal5 at the path's ends and tap, and are ports in that order} -body {
    set result [spiral_case vco "numtank::spiral $::spiral_vco -shunt 1"]
    list [spiral_label_places $result] [dict get $result ports]
} -result {{{p 1 1 72/5} {n 1 1 72/5} {ct 1 1 72/5}} {p n ct}}

test spiral-vco-connected {the VCO coil extracts as one net} -body {
    dict get [spiral_case vco "numtank::spiral $::spiral_vco -shunt 1"] nodes
} -result 1

test spiral-vco-vias {the shunt's via4 fields stay inside the coil and off every label point} -body {
    set result [spiral_case vco "numtank::spiral $::spiral_vco -shunt 1"]
    set faults 0
    foreach box [dict get $result drawn vias] {
        lassign $box b0 b1 b2 b3
        if {$b2 - $b0 < 1.18 || $b3 - $b1 < 1.18 || $b0 < -205 || $b2 > 205 || $b1 < -205 || $b3 > 205} { incr faults }
        dict for {name point} [dict get $result drawn labels] {
            lassign $point px py
            if {$px > $b0 && $px < $b2 && $py > $b1 && $py < $b3} { incr faults }
        }
    }
    list [expr {[llength [dict get $result drawn vias]] > 10}] $faults
} -result {1 0}

puts "drawing spirals at their limits"

test spiral-vco-at-least {the VCO coil at its least radius is drawn clean} -body {
    set least [dict get [numtank::spiral_path {*}$::spiral_vco] least_radius]
    set result [spiral_case vco_least "numtank::spiral symmetric 3 $least 25 2 -shunt 1"]
    list [dict get $result errors] [dict get $result reasons] [dict get $result nodes]
} -result {0 {} 1}

test spiral-ref-at-least {the referenced spiral at its least radius is drawn clean} -body {
    set least [dict get [numtank::spiral_path {*}$::spiral_ref] least_radius]
    set result [spiral_case ref_least "numtank::spiral plain 3.5 $least 15 2"]
    list [dict get $result errors] [dict get $result reasons] [dict get $result nodes]
} -result {0 {} 1}

test spiral-symmetric-at-rule {a symmetric coil of 1.6 um at 1.6 um with a shunt is drawn clean} -body {
    set result [spiral_case symmetric_rule "numtank::spiral symmetric 2 40 1.6 1.6 -shunt 1"]
    list [dict get $result errors] [dict get $result reasons] [dict get $result nodes] [lrange [spiral_tracks $result] 0 3]
} -result {0 {} 1 {2 2 1.600 1.600}}

test spiral-plain-at-rule {a plain spiral of 1.6 um at 1.6 um with a shunt, whole turns, is drawn clean} -body {
    set result [spiral_case plain_rule "numtank::spiral plain 3 40 1.6 1.6 -shunt 1"]
    list [dict get $result errors] [dict get $result reasons] [dict get $result nodes] [dict get $result drawn bbox]
} -result {0 {} 1 {-40.000 -40.000 40.000 40.000}}

test spiral-no-labels {with -labels 0 no label or port is drawn} -body {
    set result [spiral_case unlabelled "numtank::spiral symmetric 1 30 5 2 -labels 0"]
    list [dict get $result ports] [dict get $result gds texts] [dict get $result errors]
} -result {{} {} 0}

cleanupTests
