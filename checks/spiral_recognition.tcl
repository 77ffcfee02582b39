#!/usr/bin/env tclsh
# Spiral recognition

namespace eval recognition {
    variable number {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$}
    # Largest difference in um between a drawn and a schematic length
    variable tolerance 0.011
}

# Returns the merged spans, in x, where a horizontal line at y crosses the
# polygons, each a list of {x y} points in um
proc recognition::spans {polygons y} {
    set spans {}
    foreach polygon $polygons {
        set crossings {}
        set count [llength $polygon]
        for {set i 0} {$i < $count} {incr i} {
            lassign [lindex $polygon $i] ax ay
            lassign [lindex $polygon [expr {($i + 1) % $count}]] bx by
            if {$ay == $by} {
                continue
            }

            # Count an edge from its lower end up to but not at its upper end
            if {($y >= min($ay, $by)) && ($y < max($ay, $by))} {
                lappend crossings [expr {$ax + ($y - $ay) * ($bx - $ax) / double($by - $ay)}]
            }
        }
        set crossings [lsort -real $crossings]
        foreach {left right} $crossings {
            if {$right ne "" && $right > $left} {
                lappend spans [list $left $right]
            }
        }
    }

    # Merge touching and overlapping spans
    set merged {}
    foreach span [lsort -real -index 0 $spans] {
        lassign $span left right
        if {[llength $merged] && $left <= [lindex $merged end 1] + 1e-9} {
            lset merged end 1 [expr {max([lindex $merged end 1], $right)}]
        } else {
            lappend merged $span
        }
    }
    return $merged
}

# Gives 1 when the point lies inside one of the polygons
proc recognition::inside {polygons x y} {
    foreach span [spans $polygons $y] {
        lassign $span left right
        if {$x >= $left - 1e-9 && $x <= $right + 1e-9} {
            return 1
        }
    }
    return 0
}

# Measures a coil from its metal5 polygons and the points of its labels p, n
# and ct: the style, the turns, the outer radius across the flats, and the
# width and spacing of the tracks that a line through the centre crosses
proc recognition::measure {polygons labels} {
    if {[llength $polygons] == 0} {
        error "recognition: no metal5 in the cell"
    }
    foreach name {p n ct} {
        if {![dict exists $labels $name]} {
            error "recognition: no label $name on metal5"
        }
        lassign [dict get $labels $name] lx ly
        if {![inside $polygons $lx $ly]} {
            error "recognition: label $name at ($lx, $ly) is not on the winding's metal5"
        }
    }

    # Find the outline and the centre
    set xs {}
    set ys {}
    foreach polygon $polygons {
        foreach point $polygon {
            lappend xs [lindex $point 0]
            lappend ys [lindex $point 1]
        }
    }
    set left [tcl::mathfunc::min {*}$xs]
    set right [tcl::mathfunc::max {*}$xs]
    set radius [expr {($right - $left) / 2.0}]
    set cx [expr {($left + $right) / 2.0}]
    set cy [expr {[tcl::mathfunc::min {*}$ys] + $radius}]

    # Cut the tracks on the line through the centre, either side of it
    set spans [spans $polygons $cy]
    set sides {0 0}
    foreach span $spans {
        lassign $span a b
        if {$a < $cx && $b > $cx} {
            error "recognition: metal5 crosses the coil's centre at y = $cy"
        }
        lset sides [expr {$a > $cx}] [expr {[lindex $sides [expr {$a > $cx}]] + 1}]
    }
    if {[lindex $sides 0] == 0 || [lindex $sides 1] == 0} {
        error "recognition: no track on one side of the centre"
    }
    set widths [lmap span $spans {expr {[lindex $span 1] - [lindex $span 0]}}]
    set gaps {}
    for {set i 1} {$i < [llength $spans]} {incr i} {
        set a [lindex $spans $i-1 1]
        set b [lindex $spans $i 0]
        if {$a < $cx && $b > $cx} {
            continue
        }
        lappend gaps [expr {$b - $a}]
    }
    if {[llength $gaps] == 0} {
        set gaps [list {}]
    }

    # Take a symmetric coil by its ends mirrored about the axis and its tap on it
    lassign [dict get $labels p] px py
    lassign [dict get $labels n] nx ny
    lassign [dict get $labels ct] tx ty
    set symmetric [expr {abs(($px + $nx) / 2.0 - $cx) < 0.01 && abs($py - $ny) < 0.01 && abs($tx - $cx) < 0.01}]

    return [dict create symmetric $symmetric turns [expr {([lindex $sides 0] + [lindex $sides 1]) / 2.0}] \
        radius $radius widths $widths gaps $gaps centre [list $cx $cy]]
}

# Reads the spiral_coil instance's parameters from a cell's schematic
proc recognition::read_schematic {file cell} {
    variable number
    if {[catch {open $file r} handle]} {
        error "recognition: cannot read $file"
    }
    set text [read $handle]
    close $handle
    set inside 0
    set found {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $cell}]
            continue
        }
        if {$inside && [string match -nocase x* [lindex $words 0]] && [lindex $words 4] eq "spiral_coil"} {
            if {$found ne ""} {
                error "recognition: $cell holds more than one spiral_coil instance"
            }
            set found [dict create]
            foreach pair [lrange $words 5 end] {
                if {![regexp {^([a-z]+)=(\S+)$} $pair - key value] || ![regexp $number $value]} {
                    error "recognition: cannot read parameter '$pair' of $cell's spiral_coil"
                }
                dict set found $key $value
            }
        }
    }
    if {$found eq ""} {
        error "recognition: $cell in $file holds no spiral_coil instance"
    }
    foreach key {symmetric turns radius width spacing} {
        if {![dict exists $found $key]} {
            error "recognition: $cell's spiral_coil has no $key"
        }
    }
    return $found
}

# Compares the measured coil with the schematic's parameters; returns the
# differences, one line each, or nothing when they agree
proc recognition::compare {measured wanted} {
    variable tolerance
    set differences {}
    if {[dict get $measured symmetric] != [dict get $wanted symmetric]} {
        lappend differences "style: drawn [expr {[dict get $measured symmetric] ? {symmetric} : {plain}}],\
            schematic [expr {[dict get $wanted symmetric] ? {symmetric} : {plain}}]"
    }
    if {[dict get $measured turns] != [dict get $wanted turns]} {
        lappend differences "turns: drawn [dict get $measured turns], schematic [dict get $wanted turns]"
    }
    if {abs([dict get $measured radius] - [dict get $wanted radius]) > $tolerance} {
        lappend differences [format "radius: drawn %.3f um, schematic %s um" [dict get $measured radius] [dict get $wanted radius]]
    }
    foreach {key list} [list width widths spacing gaps] {
        foreach value [dict get $measured $list] {
            if {$value eq "" && $key eq "spacing" && [dict get $wanted turns] <= 1} {
                continue
            }
            if {$value eq "" || abs($value - [dict get $wanted $key]) > $tolerance} {
                set drawn none
                if {$value ne ""} {
                    set drawn [format %.3f $value]
                }
                lappend differences [format "%s: drawn %s um, schematic %s um" $key $drawn [dict get $wanted $key]]
                break
            }
        }
    }
    return $differences
}

# Reads a coil cell's metal5 polygons in um and the points of its labels
proc recognition::read_gds {gds cell} {
    set layout [layout::gds_read $gds $cell polygons]
    set polygons {}
    if {[dict exists $layout shapes 72/20]} {
        foreach flat [dict get $layout shapes 72/20] {
            set points {}
            foreach {x y} $flat {
                lappend points [list [expr {$x / 1000.0}] [expr {$y / 1000.0}]]
            }
            lappend polygons $points
        }
    }
    set labels [dict create]
    foreach text [dict get $layout texts] {
        lassign $text name key x y
        if {[lindex [split $key /] 0] != 72 || $name ni {p n ct}} {
            continue
        }
        if {[dict exists $labels $name]} {
            error "recognition: label $name stands twice in $cell"
        }
        dict set labels $name [list [expr {$x / 1000.0}] [expr {$y / 1000.0}]]
    }
    return [list $polygons $labels]
}

# Recognises one coil cell against its schematic; returns the report lines
# and the differences
proc recognition::check {gds cell schematic} {
    lassign [read_gds $gds $cell] polygons labels
    set measured [measure $polygons $labels]
    set wanted [read_schematic $schematic $cell]
    set widths [dict get $measured widths]
    set gaps [lsearch -all -inline -not -exact [dict get $measured gaps] {}]
    set line [format "%s: %s coil of %s turns, radius %.3f um, tracks %.3f to %.3f um wide" $cell \
        [expr {[dict get $measured symmetric] ? "symmetric" : "plain"}] [dict get $measured turns] \
        [dict get $measured radius] [tcl::mathfunc::min {*}$widths] [tcl::mathfunc::max {*}$widths]]
    if {[llength $gaps]} {
        append line [format " at %.3f to %.3f um" [tcl::mathfunc::min {*}$gaps] [tcl::mathfunc::max {*}$gaps]]
    }
    return [list $line [compare $measured $wanted]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    source [file join [file dirname [file normalize [info script]]] layout gds_read.tcl]
    source [file join [file dirname [file normalize [info script]]] layout polygon_rects.tcl]
    source [file join [file dirname [file normalize [info script]]] layout polygon_pieces.tcl]
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh checks/spiral_recognition.tcl GDS CELL SCHEMATIC"
        exit 2
    }
    if {[catch {recognition::check {*}$argv} result]} {
        puts stderr $result
        exit 2
    }
    lassign $result line differences
    puts $line
    foreach difference $differences {
        puts "[lindex $argv 1] differs from its schematic in $difference"
    }
    puts "differences: [llength $differences]"
    exit [expr {[llength $differences] > 0}]
}
