# Coil resistance from Magic

set here [file dirname [file normalize [info script]]]
foreach part {gds_read polygon_rects polygon_pieces resistor_ohms} {
    source [file join $here layout $part.tcl]
}

namespace eval resistance {
    # Coil metals and end labels
    variable metals {72/20 71/20}
    variable label_layer 72
    # Magic 8.3.629 stops with a segmentation fault in extresist when two
    # ports of different names share one net that holds no transistor, as a
    # coil's p and n do. Both ends therefore carry this one name, and
    # extresist writes a node of that name at each of them.
    variable end_name coil_end
    # Calibration bend sizes, um
    variable bend {width 10 lead 30 short 40 long 80}
    # Largest calibration miss, %
    variable bend_tolerance 1.0
    variable number {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$}
}

# Reads Magic's metal5 sheet resistance in ohm/sq
proc resistance::kit {} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "resistance: PDK_ROOT is not set"
    }
    set tech [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.tech]
    if {[catch {open $tech r} handle]} {
        error "resistance: cannot read $tech"
    }
    set text [read $handle]
    close $handle
    if {![regexp -line {^\s*resist\s+\(allm5\)/metal5\s+(\S+)\s*$} $text - milliohms]} {
        error "resistance: no metal5 resist line in $tech"
    }
    return [expr {$milliohms / 1000.0}]
}

# Returns the points of the p and n labels in um, and whether any metal of
# the coil has a 45-degree edge
proc resistance::read_cell {gds cell} {
    variable metals
    variable label_layer
    set layout [layout::gds_read $gds $cell polygons]

    # Find one point for each end
    set ends [dict create p {} n {}]
    foreach text [dict get $layout texts] {
        lassign $text name key x y
        if {$name ni {p n} || [lindex [split $key /] 0] != $label_layer} { continue }
        set point [list [expr {$x / 1000.0}] [expr {$y / 1000.0}]]
        if {$point ni [dict get $ends $name]} { dict lappend ends $name $point }
    }
    dict for {name points} $ends {
        if {[llength $points] != 1} {
            error "resistance: [llength $points] points carry the label $name on metal5 in $cell, where one end needs exactly one"
        }
    }

    # Look for a slanted edge
    set slanted 0
    foreach key $metals {
        if {![dict exists $layout shapes $key]} { continue }
        foreach polygon [dict get $layout shapes $key] {
            set count [expr {[llength $polygon] / 2}]
            for {set i 0} {$i < $count && !$slanted} {incr i} {
                set j [expr {($i + 1) % $count}]
                lassign [lrange $polygon [expr {2 * $i}] [expr {2 * $i + 1}]] xa ya
                lassign [lrange $polygon [expr {2 * $j}] [expr {2 * $j + 1}]] xb yb
                set slanted [expr {$xa != $xb && $ya != $yb}]
            }
        }
    }
    return [list [lindex [dict get $ends p] 0] [lindex [dict get $ends n] 0] $slanted]
}

# Returns a calibration bend as Magic polygon corners in um, its two end
# points and the diagonal edges' offset in x. The bend runs along x for lead
# um, rises at 45 degrees over run um of x and runs on for lead um, its
# diagonal edges set off from the centre line as the generator sets them.
proc resistance::bend_outline {width lead run} {
    # Round the offset up to the 5 nm grid
    set half [expr {$width / 2.0}]
    set offset [expr {ceil($width / sqrt(2.0) / 0.005 - 1e-6) * 0.005}]

    # Walk the outline anticlockwise
    set far [expr {2 * $lead + $run}]
    set corners [list -$half -$half \
        [expr {$lead + $offset - $half}] -$half \
        [expr {$lead + $run + $offset - $half}] [expr {$run - $half}] \
        [expr {$far + $half}] [expr {$run - $half}] \
        [expr {$far + $half}] [expr {$run + $half}] \
        [expr {$lead + $run + $half - $offset}] [expr {$run + $half}] \
        [expr {$lead + $half - $offset}] $half \
        -$half $half]
    return [list [lmap value $corners {format %.3f $value}] [list 0 0] [list $far $run] $offset]
}

# Writes the Magic script that labels both ends of each cell with the end
# name and runs extresist on it
proc resistance::script {path gds cell ends bends} {
    variable end_name

    # Flatten the cell without its labels
    set lines [list "gds read [file normalize $gds]" "load $cell" "flatten -nolabels ${cell}_ends" \
        "box values 0um 0um 1um 1um" {puts "numtank_units [lindex [box values] 2]"}]

    # Draw the bends
    set jobs [list ${cell}_ends $ends]
    dict for {name bend} $bends {
        lassign $bend corners points
        lappend lines "load $name" "polygon metal5 [join [lmap value $corners {string cat $value um}]]"
        lappend jobs $name $points
    }

    # Label both ends and extract
    foreach {name points} $jobs {
        lappend lines "load $name"
        foreach point $points {
            lassign $point x y
            lappend lines "box values ${x}um ${y}um ${x}um ${y}um" "label $end_name c metal5"
        }
        lappend lines "port $end_name make 1" "select top cell" "extract all" "extresist all" \
            "puts \"numtank_extracted $name\""
    }
    lappend lines "quit -noprompt"
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

# Reads the network that extresist wrote for one cell and returns its
# resistance between the two labelled ends in ohms, solved by ngspice
proc resistance::solve {work name points per_um} {
    variable end_name
    variable number
    set path [file join $work $name.res.ext]
    if {[catch {open $path r} handle]} {
        error "extresist wrote no network for $name"
    }
    set text [read $handle]
    close $handle

    # Read nodes and resistors
    set found 0
    set inner 0
    set resistors {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [regexp {^(scale|killnode|device)\M} $line]} { continue }
        if {[regexp {^rnode\s+"([^"]+)"\s+\S+\s+\S+\s+(\S+)\s+(\S+)} $line - node x y]} {
            if {$node eq $end_name} {
                set near 0
                foreach point $points {
                    lassign $point px py
                    if {abs($x - $px * $per_um) <= 1 && abs($y - $py * $per_um) <= 1} { set near 1 }
                }
                if {!$near} {
                    error "extresist put an end node of $name at ([expr {$x / double($per_um)}], [expr {$y / double($per_um)}]) um, on no label"
                }
                incr found
            } else {
                incr inner
            }
            continue
        }
        if {[regexp {^resist\s+"([^"]+)"\s+"([^"]+)"\s+(\S+)$} $line - a b ohms] && [regexp $number $ohms]} {
            lappend resistors [list $a $b $ohms]
            continue
        }
        error "cannot read the line '$line' of $path"
    }
    if {$found != 2} {
        error "extresist wrote $found end nodes for $name, where the two ends need two"
    }

    # Keep resistors between the ends
    # A resistor from an end to an inner node cannot say which end it leaves,
    # so such a network is refused.
    set between {}
    foreach resistor $resistors {
        lassign $resistor a b ohms
        if {$a eq $end_name && $b eq $end_name} {
            lappend between $ohms
        } elseif {$a eq $end_name || $b eq $end_name} {
            error "extresist joined the ends of $name through $inner inner nodes, which one end name cannot tell apart"
        }
    }
    if {![llength $between]} {
        error "extresist wrote no resistor between the ends of $name"
    }

    # Solve for 1 A end to end
    set deck [file join $work $name.sp]
    set ohms [layout::resistor_ohms $deck "$name between its ends, from Magic's extresist" \
        [lmap ohms $between {list from 0 $ohms}] "" "the network of $name"]
    return $ohms
}

# Measures the resistance between the p and n labels of a coil cell
proc resistance::measure {gds cell} {
    variable bend
    variable bend_tolerance
    if {![info exists ::env(PDK_ROOT)]} {
        error "resistance: PDK_ROOT is not set"
    }
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set sheet [kit]
    lassign [read_cell $gds $cell] p n slanted
    puts "spiral_resistance: $cell: p at ([join $p {, }]) um, n at ([join $n {, }]) um,\
        [expr {$slanted ? {with} : {without}}] 45-degree edges"

    # Add bends beside a slanted coil
    set bends {}
    if {$slanted} {
        dict with bend {
            foreach name {bend_short bend_long} run [list $short $long] {
                lassign [bend_outline $width $lead $run] corners first last offset
                dict set bends $name [list $corners [list $first $last]]
            }
        }
    }

    # Run Magic in its own folder
    set work [exec mktemp -d]
    try {
        script [file join $work extresist.tcl] $gds $cell [list $p $n] $bends
        set status [catch {exec sh -c "cd '$work' && timeout 900 magic -dnull -noconsole -rcfile '$rc' extresist.tcl </dev/null 2>&1"} output]
        set tail [join [lrange [split [string trim $output] \n] end-2 end] { / }]
        if {$status || ![regexp {numtank_units (\d+)} $output - per_um]} {
            error "resistance: Magic failed on $cell: $tail"
        }
        foreach name [concat ${cell}_ends [dict keys $bends]] {
            if {![regexp "numtank_extracted $name\\M" $output]} {
                error "resistance: Magic stopped before extresist finished $name: $tail"
            }
        }

        # Check Magic on the bends
        # Two bends that differ only in their diagonal run differ by that run's
        # squares, whatever their leads and corners read. A slanted coil's R is
        # given only when Magic reads that difference right.
        set coil [catch {solve $work ${cell}_ends [list $p $n] $per_um} coil_ohms]
        if {$slanted} {
            set short_ohms [solve $work bend_short [lindex [dict get $bends bend_short] 1] $per_um]
            set long_ohms [solve $work bend_long [lindex [dict get $bends bend_long] 1] $per_um]
            dict with bend {
                set offset [lindex [bend_outline $width $lead $short] 3]
                set expected [expr {$sheet * ($long - $short) / $offset}]
                set extra [expr {$long - $short}]
            }
            set read [expr {$long_ohms - $short_ohms}]
            set miss [expr {($read / $expected - 1) * 100}]
            puts [format "spiral_resistance: 45-degree check: %s um of extra diagonal run on a %s um metal5 bend reads %.4f ohm more (%.4f against %.4f), where the sheet gives %.4f ohm (%+.1f %%)" \
                $extra [dict get $bend width] $read $long_ohms $short_ohms $expected $miss]
            if {abs($miss) > $bend_tolerance} {
                set seen [expr {$coil ? "could not be read ($coil_ohms)" : [format "reads %.4f ohm" $coil_ohms]}]
                error [format "resistance: Magic's extresist misreads 45-degree metal (%.4f ohm for %.4f, %+.1f %% on a calibration bend), so no R is given for %s, whose winding has 45-degree edges. Its own network %s" \
                    $read $expected $miss $cell $seen]
            }
        }
        if {$coil} {
            error "resistance: $coil_ohms"
        }
    } finally {
        file delete -force $work
    }
    return $coil_ohms
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh checks/spiral_resistance.tcl GDS CELL"
        exit 2
    }
    if {[catch {resistance::measure {*}$argv} ohms]} {
        puts stderr $ohms
        exit 1
    }
    puts [format "r_magic_ohm = %.6f" $ohms]
}
