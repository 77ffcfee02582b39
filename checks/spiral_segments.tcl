# Coil segments from drawn metal

set here [file dirname [file normalize [info script]]]
foreach part {gds_read polygon_rects polygon_pieces tracks} {
    source [file join $here layout $part.tcl]
}

namespace eval coil {
    # Conductor and via4 layers
    variable metals {metal5 72/20 metal4 71/20}
    variable via 71/44
    # Label and pin texts of the ends
    variable label_layer 72
    # Closest distinct points, nm
    variable tolerance 1.0
}

# Returns the label points of p and n, {x y} in nm, from the cell's texts
proc coil::ends {texts} {
    variable label_layer
    set found [dict create p {} n {}]
    foreach text $texts {
        lassign $text name key x y
        if {$name ni {p n} || [lindex [split $key /] 0] != $label_layer} { continue }
        if {[list $x $y] ni [dict get $found $name]} {
            dict lappend found $name [list $x $y]
        }
    }
    dict for {name points} $found {
        if {[llength $points] != 1} {
            error "coil: [llength $points] points carry the label $name on metal5, where one end needs exactly one"
        }
    }
    return [dict map {name points} $found {lindex $points 0}]
}

# Returns the along and across distances of a point from a segment's start
proc coil::place {segment x y} {
    lassign $segment - xa ya xb yb
    set length [expr {hypot($xb - $xa, $yb - $ya)}]
    set ux [expr {($xb - $xa) / $length}]
    set uy [expr {($yb - $ya) / $length}]
    set along [expr {($x - $xa) * $ux + ($y - $ya) * $uy}]
    set across [expr {abs(($x - $xa) * $uy - ($y - $ya) * $ux)}]
    return [list $along $across $length]
}

# Returns the key of a point. A point within the tolerance of one met before
# takes that one's key, so that rounding never parts two ends that meet.
proc coil::key {x y} {
    variable tolerance
    variable seen
    set i [expr {int(floor($x / $tolerance))}]
    set j [expr {int(floor($y / $tolerance))}]
    foreach di {-1 0 1} {
        foreach dj {-1 0 1} {
            set cell [expr {$i + $di}],[expr {$j + $dj}]
            if {![info exists seen($cell)]} { continue }
            foreach known $seen($cell) {
                lassign $known kx ky
                if {hypot($kx - $x, $ky - $y) <= $tolerance} {
                    return [format "%.3f %.3f" $kx $ky]
                }
            }
        }
    }
    lappend seen($i,$j) [list $x $y]
    return [format "%.3f %.3f" $x $y]
}

# Returns the shortest path from node start to node goal over links
# {a b length} as a list of nodes
proc coil::shortest {links start goal} {
    foreach link $links {
        lassign $link a b length
        lappend next($a) [list $b $length]
        lappend next($b) [list $a $length]
    }
    set distance [dict create $start 0.0]
    set from [dict create]
    set open [dict create $start 0.0]
    while {[dict size $open]} {
        set node ""
        dict for {candidate value} $open {
            if {$node eq "" || $value < $best} {
                set node $candidate
                set best $value
            }
        }
        dict unset open $node
        if {$node eq $goal} { break }
        if {![info exists next($node)]} { continue }
        foreach step $next($node) {
            lassign $step other length
            set reach [expr {$best + $length}]
            if {![dict exists $distance $other] || $reach < [dict get $distance $other]} {
                dict set distance $other $reach
                dict set from $other $node
                dict set open $other $reach
            }
        }
    }
    if {![dict exists $distance $goal]} {
        return {}
    }
    set path [list $goal]
    while {[lindex $path 0] ne $start} {
        set path [linsert $path 0 [dict get $from [lindex $path 0]]]
    }
    return $path
}

# Reads one coil cell and returns its segments {metal x0 y0 x1 y1 width} in
# um, each directed along the current from p to n
proc coil::segments {gds cell} {
    variable metals
    variable via
    variable tolerance
    variable seen
    array unset seen

    # Read outlines and labels
    set layout [layout::gds_read $gds $cell polygons]
    set shapes [dict get $layout shapes]
    set ends [ends [dict get $layout texts]]

    # Find every track's centre line
    set segments {}
    set counts {}
    dict for {metal key} $metals {
        if {![dict exists $shapes $key]} {
            lappend counts "no $metal"
            continue
        }
        set tracks [layout::tracks [dict get $shapes $key]]
        lappend counts "$metal [llength [dict get $shapes $key]] shapes in [llength $tracks] tracks"
        foreach track $tracks {
            foreach segment $track {
                lappend segments [list $metal {*}$segment]
            }
        }
    }
    puts stderr "spiral_segments: $cell: [join $counts {, }]"
    if {![llength $segments]} {
        error "coil: $cell holds no metal5 or metal4"
    }

    # Place the labels on metal5
    set stops {}
    foreach name {p n} {
        lassign [dict get $ends $name] x y
        set placed ""
        foreach segment $segments {
            if {[lindex $segment 0] ne "metal5"} { continue }
            lassign [place $segment $x $y] along across length
            set half [expr {[lindex $segment 5] / 2.0}]
            if {$across <= $half && $along >= -$half && $along <= $length + $half} {
                set along [expr {min(max($along, 0.0), $length)}]
                lassign $segment - xa ya xb yb
                set placed [list [expr {$xa + ($xb - $xa) * $along / $length}] [expr {$ya + ($yb - $ya) * $along / $length}]]
                break
            }
        }
        if {$placed eq ""} {
            error "coil: the label $name at ([expr {$x / 1000.0}], [expr {$y / 1000.0}]) um lies on no metal5 track"
        }
        dict set ends $name $placed
        lappend stops $placed
    }

    # Cut segments at meeting points
    foreach segment $segments {
        lassign $segment - xa ya xb yb
        lappend stops [list $xa $ya] [list $xb $yb]
    }
    set pieces {}
    foreach segment $segments {
        lassign $segment metal xa ya xb yb width
        set cuts {}
        foreach stop $stops {
            lassign [place $segment {*}$stop] along across length
            if {$across <= $tolerance && $along > $tolerance && $along < $length - $tolerance} {
                lappend cuts [list $along {*}$stop]
            }
        }
        set marks [list [list 0.0 $xa $ya]]
        foreach cut [concat [lsort -real -index 0 $cuts] [list [list $length $xb $yb]]] {
            if {[lindex $cut 0] - [lindex $marks end 0] <= $tolerance} { continue }
            lappend marks $cut
        }
        lset marks end [list $length $xb $yb]
        for {set k 1} {$k < [llength $marks]} {incr k} {
            lappend pieces [list $metal {*}[lrange [lindex $marks $k-1] 1 2] {*}[lrange [lindex $marks $k] 1 2] $width]
        }
    }

    # Link pieces of one metal
    # A metal4 link costs a millionth more, so that the path keeps to metal5
    # where a shunt runs under it.
    set links {}
    set widths [dict create]
    set on [dict create]
    foreach piece $pieces {
        lassign $piece metal xa ya xb yb width
        set a [key $xa $ya]
        set b [key $xb $yb]
        set weight [expr {$metal eq "metal5" ? 1.0 : 1.000001}]
        lappend links [list "$metal $a" "$metal $b" [expr {$weight * hypot($xb - $xa, $yb - $ya)}]]
        foreach point [list $a $b] {
            dict lappend widths $point $width
            dict set on $metal $point 1
        }
    }

    # Join the metals over via4
    set vias {}
    if {[dict exists $shapes $via]} {
        foreach polygon [dict get $shapes $via] {
            set xs [lmap {x y} $polygon {set x}]
            set ys [lmap {x y} $polygon {set y}]
            lappend vias [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
                [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
        }
    }
    set joins 0
    if {[dict exists $on metal5] && [dict exists $on metal4]} {
        dict for {point -} [dict get $on metal5] {
            if {![dict exists $on metal4 $point]} { continue }
            lassign $point x y
            set half [expr {[tcl::mathfunc::min {*}[dict get $widths $point]] / 2.0}]
            foreach box $vias {
                lassign $box c0 c1 c2 c3
                if {$c2 > $x - $half && $c0 < $x + $half && $c3 > $y - $half && $c1 < $y + $half} {
                    lappend links [list "metal5 $point" "metal4 $point" 0.0]
                    incr joins
                    break
                }
            }
        }
    }

    # Follow the current from p to n
    set start "metal5 [key {*}[dict get $ends p]]"
    set goal "metal5 [key {*}[dict get $ends n]]"
    set path [shortest $links $start $goal]
    if {![llength $path]} {
        error "coil: no drawn path joins p to n in $cell over metal5, metal4 and $joins via4 landings"
    }

    # Direct the path's pieces
    set index [dict create]
    for {set i 0} {$i < [llength $pieces]} {incr i} {
        lassign [lindex $pieces $i] metal xa ya xb yb
        dict set index "$metal [key $xa $ya]|$metal [key $xb $yb]" [list $i 0]
        dict set index "$metal [key $xb $yb]|$metal [key $xa $ya]" [list $i 1]
    }
    set along {}
    set taken [dict create]
    for {set k 1} {$k < [llength $path]} {incr k} {
        set step "[lindex $path $k-1]|[lindex $path $k]"
        if {![dict exists $index $step]} { continue }
        lassign [dict get $index $step] i reversed
        lassign [lindex $pieces $i] metal xa ya xb yb width
        if {$reversed} {
            lassign [list $xb $yb $xa $ya] xa ya xb yb
        }
        lappend along [list $metal $xa $ya $xb $yb $width]
        dict set taken $i 1
    }
    set along [merge $along]

    # Direct the stacked pieces
    set stacked {}
    for {set i 0} {$i < [llength $pieces]} {incr i} {
        if {[dict exists $taken $i]} { continue }
        lassign [lindex $pieces $i] metal xa ya xb yb width
        set home [partner $along $metal $xa $ya $xb $yb]
        if {$home eq ""} {
            error [format "coil: the %s segment (%.3f, %.3f) to (%.3f, %.3f) um of %s carries no current from p to n and lies under or over none that does" \
                $metal [expr {$xa / 1000.0}] [expr {$ya / 1000.0}] [expr {$xb / 1000.0}] [expr {$yb / 1000.0}] $cell]
        }
        lassign $home k reversed
        if {$reversed} {
            lassign [list $xb $yb $xa $ya] xa ya xb yb
        }
        lappend stacked [list $k [list $metal $xa $ya $xb $yb $width]]
    }
    set stacked [merge [lmap item [lsort -integer -index 0 $stacked] {lindex $item 1}]]
    puts stderr "spiral_segments: $cell: [llength $along] segments from p to n, [llength $stacked] stacked on another metal, $joins via4 joins"

    # Group stacked pieces with the path
    set groups [lmap piece $along {list $piece}]
    foreach piece $stacked {
        lassign [partner $along {*}[lrange $piece 0 4]] k
        lset groups $k [concat [lindex $groups $k] [list $piece]]
    }

    # Convert to um
    set result {}
    foreach group $groups {
        foreach piece $group {
            lassign $piece metal xa ya xb yb width
            lappend result [list $metal {*}[lmap value [list $xa $ya $xb $yb $width] {expr {$value / 1000.0}}]]
        }
    }
    return $result
}

# Returns {index reversed} of the first path segment on another metal that a
# piece lies along, overlapping it, or nothing
proc coil::partner {along metal xa ya xb yb} {
    variable tolerance
    for {set k 0} {$k < [llength $along]} {incr k} {
        set other [lindex $along $k]
        if {[lindex $other 0] eq $metal} { continue }
        lassign [place $other $xa $ya] along_a across_a length
        lassign [place $other $xb $yb] along_b across_b
        if {$across_a > $tolerance || $across_b > $tolerance} { continue }
        if {min(max($along_a, $along_b), $length) - max(min($along_a, $along_b), 0.0) <= $tolerance} { continue }
        return [list $k [expr {$along_b < $along_a}]]
    }
    return ""
}

# Joins each piece to the one before when it continues it straight on the
# same metal and width
proc coil::merge {pieces} {
    variable tolerance
    set merged {}
    foreach piece $pieces {
        lassign $piece metal xa ya xb yb width
        if {[llength $merged]} {
            lassign [lindex $merged end] last_metal la lb lc ld last_width
            set cross [expr {(($lc - $la) * ($yb - $ya) - ($ld - $lb) * ($xb - $xa)) / hypot($lc - $la, $ld - $lb)}]
            set forward [expr {($lc - $la) * ($xb - $xa) + ($ld - $lb) * ($yb - $ya) > 0}]
            if {$last_metal eq $metal && abs($last_width - $width) < 1e-6 && [key $lc $ld] eq [key $xa $ya] \
                && abs($cross) < $tolerance && $forward} {
                lset merged end [list $metal $la $lb $xb $yb $width]
                continue
            }
        }
        lappend merged $piece
    }
    return $merged
}

proc coil::main {arguments} {
    if {[llength $arguments] != 2} {
        error "usage: tclsh checks/spiral_segments.tcl GDS CELL"
    }
    lassign $arguments gds cell
    set segments [segments $gds $cell]

    # Write the list without minus zeros
    puts "# segments of $cell in $gds, centre lines drawn from p to n, in um"
    puts "# metal x0 y0 x1 y1 width"
    foreach segment $segments {
        set line [format "%s %.4f %.4f %.4f %.4f %.4f" {*}$segment]
        puts [regsub -all { -(0\.0000)\M} $line { \1}]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {coil::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
