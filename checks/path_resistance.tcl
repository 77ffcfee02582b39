#!/usr/bin/env tclsh
# Path resistance from the drawn metal

set here [file dirname [file normalize [info script]]]
foreach part {gds_read polygon_rects resistor_ohms} {
    source [file join $here layout $part.tcl]
}

namespace eval path {
    # GDS layer and datatype of each metal and cut, and the metals a cut joins
    variable metals {metal1 68/20 metal2 69/20 metal3 70/20 metal4 71/20 metal5 72/20}
    variable cuts {via1 {68/44 metal1 metal2} via2 {69/44 metal2 metal3} via3 {70/44 metal3 metal4} via4 {71/44 metal4 metal5}}
    # MIM top plates, whose via3 cuts join metal 4 to the plate and not to metal 3
    variable plates {89/44 97/44}
    # Magic's names for the cuts in its extraction section
    variable magic_cuts {via1 m2c via2 m3c via3 via3 via4 via4}
    variable number {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$}
}

# Reads the sheet resistance of each metal and the resistance of each cut, in
# ohms, from the extraction section of Magic's technology file
proc path::kit_resistances {} {
    variable magic_cuts
    if {![info exists ::env(PDK_ROOT)]} {
        error "path: PDK_ROOT is not set"
    }
    set tech [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.tech]
    if {[catch {open $tech r} handle]} {
        error "path: cannot read $tech"
    }
    set text [read $handle]
    close $handle
    set start [string first "\nextract" $text]
    if {$start < 0} {
        error "path: no extract section in $tech"
    }
    set values [dict create]
    foreach line [split [string range $text $start end] \n] {
        set line [string trim $line]
        if {[regexp {^resist\s+\(allm(\d)\)/metal\d\s+(\S+)$} $line - level value]} {
            if {![dict exists $values metal$level]} {
                dict set values metal$level [expr {$value / 1000.0}]
            }
        }
        foreach {cut name} $magic_cuts {
            if {[regexp "^contact\\s+$name\\s+(\\S+)\$" $line - value] && ![dict exists $values $cut]} {
                dict set values $cut [expr {$value / 1000.0}]
            }
        }
        if {$line eq "end" && [dict size $values] > 0} {
            break
        }
    }
    foreach key {metal1 metal2 metal3 metal4 metal5 via1 via2 via3 via4} {
        if {![dict exists $values $key]} {
            error "path: no resistance for $key in $tech"
        }
    }
    return $values
}

# Writes a flat copy of a cell with Magic and returns its path
proc path::flatten {gds cell work} {
    if {![file isfile $gds]} {
        error "path: no layout file $gds"
    }
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set script [file join $work flatten.tcl]
    set flat [file join $work ${cell}_flat.gds]
    set handle [open $script w]
    puts $handle [string map [list @GDS@ [file normalize $gds] @CELL@ $cell @FLAT@ $flat] {
        gds read @GDS@
        load @CELL@
        flatten -nolabels @CELL@_flat
        load @CELL@_flat
        gds write @FLAT@
        quit -noprompt
    }]
    close $handle
    if {[catch {exec magic -dnull -noconsole -rcfile $rc $script </dev/null 2>@1} output] || ![file isfile $flat]} {
        error "path: Magic could not flatten $cell: [lindex [split $output \n] end]"
    }
    return $flat
}

# Returns the sorted grid lines over a span: the span's ends, every edge
# inside it, and more lines wherever two are further apart than step
proc path::grid_lines {low high edges step} {
    set lines [list $low $high]
    foreach edge $edges {
        if {$edge > $low && $edge < $high} {
            lappend lines $edge
        }
    }
    set lines [lsort -integer -unique $lines]
    set fine {}
    foreach a [lrange $lines 0 end-1] b [lrange $lines 1 end] {
        set parts [expr {max(1, int(ceil(($b - $a) / double($step))))}]
        for {set k 0} {$k < $parts} {incr k} {
            lappend fine [expr {$a + ($b - $a) * $k / $parts}]
        }
    }
    lappend fine $high
    return $fine
}

# Returns the index of the interval of lines that holds value, or -1
proc path::interval {lines value} {
    set index [lsearch -integer -sorted -bisect $lines $value]
    if {$index < 0 || $index >= [llength $lines] - 1} {
        return -1
    }
    return $index
}

# Measures the resistance between two terminals of one path. The spec is a
# dict: window {x0 y0 x1 y1} and terminals from and to, each {layer x0 y0 x1 y1},
# in um; layers, the metals that carry the current; step, the coarsest grid
# pitch in um. The metal in the window is cut on a grid through every edge,
# each cell is a node, neighbours are joined by their squares and the metals
# by their cuts, and ngspice solves the mesh for 1 A from one terminal to the other.
proc path::measure {shapes spec work} {
    variable metals
    variable cuts
    variable plates
    variable number

    # Read the spec
    foreach key {window from to layers} {
        if {![dict exists $spec $key]} {
            error "path: the spec has no $key"
        }
    }
    set step [expr {[dict exists $spec step] ? [dict get $spec step] : 1.0}]
    set window [dict get $spec window]
    foreach value [concat $window [lrange [dict get $spec from] 1 end] [lrange [dict get $spec to] 1 end] [list $step]] {
        if {![regexp $number $value]} {
            error "path: '$value' in the spec is not a number"
        }
    }
    if {[llength $window] != 4 || [llength [dict get $spec from]] != 5 || [llength [dict get $spec to]] != 5} {
        error "path: the window needs four numbers and each terminal a layer and four numbers"
    }
    if {$step <= 0} {
        error "path: grid step $step is not positive"
    }
    set layers [dict get $spec layers]
    foreach layer [concat $layers [lindex [dict get $spec from] 0] [lindex [dict get $spec to] 0]] {
        if {![dict exists $metals $layer]} {
            error "path: '$layer' is not one of [dict keys $metals]"
        }
    }
    foreach terminal {from to} {
        if {[lindex [dict get $spec $terminal] 0] ni $layers} {
            error "path: the $terminal terminal's layer is not among the path's layers"
        }
    }
    set sheet [kit_resistances]

    # Convert to nm and clip each metal to the window
    lassign [lmap value $window {expr {round($value * 1000)}}] w0 w1 w2 w3
    set clipped [dict create]
    set xs {}
    set ys {}
    foreach layer $layers {
        dict set clipped $layer {}
        set key [dict get $metals $layer]
        if {![dict exists $shapes $key]} {
            continue
        }
        foreach rect [dict get $shapes $key] {
            lassign $rect r0 r1 r2 r3
            set c0 [expr {max($r0, $w0)}]
            set c1 [expr {max($r1, $w1)}]
            set c2 [expr {min($r2, $w2)}]
            set c3 [expr {min($r3, $w3)}]
            if {$c2 <= $c0 || $c3 <= $c1} {
                continue
            }
            dict lappend clipped $layer [list $c0 $c1 $c2 $c3]
            lappend xs $c0 $c2
            lappend ys $c1 $c3
        }
    }

    # Cut the window on a grid through every metal edge
    set pitch [expr {round($step * 1000)}]
    set gx [grid_lines $w0 $w2 $xs $pitch]
    set gy [grid_lines $w1 $w3 $ys $pitch]
    set nx [expr {[llength $gx] - 1}]
    set ny [expr {[llength $gy] - 1}]

    # Mark the cells that each metal covers
    foreach layer $layers {
        foreach rect [dict get $clipped $layer] {
            lassign $rect c0 c1 c2 c3
            set i0 [lsearch -integer -sorted -exact $gx $c0]
            set i1 [lsearch -integer -sorted -exact $gx $c2]
            set j0 [lsearch -integer -sorted -exact $gy $c1]
            set j1 [lsearch -integer -sorted -exact $gy $c3]
            for {set i $i0} {$i < $i1} {incr i} {
                for {set j $j0} {$j < $j1} {incr j} {
                    set covered($layer,$i,$j) 1
                }
            }
        }
    }

    # Join neighbouring cells of each metal by their squares, in ohms
    set links {}
    foreach layer $layers {
        set rho [dict get $sheet $layer]
        foreach cell [array names covered $layer,*] {
            lassign [split $cell ,] - i j
            set wide [expr {[lindex $gx $i+1] - [lindex $gx $i]}]
            set high [expr {[lindex $gy $j+1] - [lindex $gy $j]}]
            if {[info exists covered($layer,[expr {$i + 1}],$j)]} {
                set next [expr {[lindex $gx $i+2] - [lindex $gx $i+1]}]
                lappend links $layer,$i,$j $layer,[expr {$i + 1}],$j [expr {$rho * ($wide + $next) / 2.0 / $high}]
            }
            if {[info exists covered($layer,$i,[expr {$j + 1}])]} {
                set next [expr {[lindex $gy $j+2] - [lindex $gy $j+1]}]
                lappend links $layer,$i,$j $layer,$i,[expr {$j + 1}] [expr {$rho * ($high + $next) / 2.0 / $wide}]
            }
        }
    }

    # Join the metals through the cuts in each cell, leaving out via3 on a MIM plate
    set plate_rects {}
    foreach key $plates {
        if {[dict exists $shapes $key]} {
            lappend plate_rects {*}[dict get $shapes $key]
        }
    }
    set joined [dict create]
    dict for {cut info} $cuts {
        lassign $info key lower upper
        if {$lower ni $layers || $upper ni $layers || ![dict exists $shapes $key]} {
            continue
        }
        foreach rect [dict get $shapes $key] {
            lassign $rect r0 r1 r2 r3
            set cx [expr {($r0 + $r2) / 2}]
            set cy [expr {($r1 + $r3) / 2}]
            if {$cut eq "via3"} {
                set on_plate 0
                foreach plate $plate_rects {
                    lassign $plate p0 p1 p2 p3
                    if {$cx > $p0 && $cx < $p2 && $cy > $p1 && $cy < $p3} {
                        set on_plate 1
                        break
                    }
                }
                if {$on_plate} {
                    continue
                }
            }
            set i [interval $gx $cx]
            set j [interval $gy $cy]
            if {$i < 0 || $j < 0 || ![info exists covered($lower,$i,$j)] || ![info exists covered($upper,$i,$j)]} {
                continue
            }
            dict incr joined "$cut $lower,$i,$j $upper,$i,$j"
        }
    }
    dict for {pair count} $joined {
        lassign $pair cut a b
        lappend links $a $b [expr {[dict get $sheet $cut] / $count}]
    }

    # Tie the cells of each terminal box to its node
    set terminal_links {}
    foreach terminal {from to} {
        lassign [dict get $spec $terminal] layer t0 t1 t2 t3
        set inside 0
        foreach cell [array names covered $layer,*] {
            lassign [split $cell ,] - i j
            set cx [expr {([lindex $gx $i] + [lindex $gx $i+1]) / 2.0}]
            set cy [expr {([lindex $gy $j] + [lindex $gy $j+1]) / 2.0}]
            if {$cx > $t0 * 1000 && $cx < $t2 * 1000 && $cy > $t1 * 1000 && $cy < $t3 * 1000} {
                lappend terminal_links $terminal $cell 1e-9
                incr inside
            }
        }
        if {$inside == 0} {
            error "path: no $layer under the $terminal terminal [lrange [dict get $spec $terminal] 1 end]"
        }
    }
    lappend links {*}$terminal_links

    # Keep only the metal that the from terminal reaches
    foreach {a b r} $links {
        lappend neighbours($a) $b
        lappend neighbours($b) $a
    }
    set reached(from) 1
    set queue [list from]
    while {[llength $queue]} {
        set next {}
        foreach node $queue {
            foreach other $neighbours($node) {
                if {![info exists reached($other)]} {
                    set reached($other) 1
                    lappend next $other
                }
            }
        }
        set queue $next
    }
    if {![info exists reached(to)]} {
        error "path: no drawn path joins the from terminal to the to terminal on [join $layers {, }]"
    }

    # Solve the mesh with ngspice, one ohm a volt
    set names(from) from
    set names(to) 0
    set resistors {}
    foreach {a b r} $links {
        if {![info exists reached($a)]} {
            continue
        }
        foreach node [list $a $b] {
            if {![info exists names($node)]} {
                set names($node) n[array size names]
            }
        }
        lappend resistors [list $names($a) $names($b) [format %.6e $r]]
    }
    set ohms [layout::resistor_ohms [file join $work mesh.sp] "path resistance mesh" $resistors "path: " "the mesh"]
    set index [llength $resistors]
    return [dict create ohms $ohms cells [array size covered] resistors $index grid [list $nx $ny]]
}

# Reads a paths file: each path line is "path NAME BUDGET_OHM" followed by
# "window", "from", "to", "layers" and optional "step" lines
proc path::read_paths {file} {
    variable number
    if {[catch {open $file r} handle]} {
        error "path: cannot read $file"
    }
    set text [read $handle]
    close $handle
    set paths {}
    set current ""
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq "" || [string match #* $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set key [lindex $words 0]
        if {$key eq "path"} {
            if {[llength $words] != 3 || ![regexp $number [lindex $words 2]]} {
                error "path: $file line $line_number: a path line is 'path NAME BUDGET_OHM'"
            }
            set current [lindex $words 1]
            if {[dict exists $paths $current]} {
                error "path: $file line $line_number: path $current is given twice"
            }
            dict set paths $current [dict create budget [lindex $words 2]]
        } elseif {$key in {window from to layers step}} {
            if {$current eq ""} {
                error "path: $file line $line_number: '$key' comes before any path line"
            }
            dict set paths $current $key [lrange $words 1 end]
        } else {
            error "path: $file line $line_number: cannot read '$line'"
        }
    }
    if {[dict size $paths] == 0} {
        error "path: $file holds no path"
    }
    return $paths
}

# Measures every path of a paths file in a cell's GDS and prints one line
# each; returns the count of paths over their budget
proc path::check {gds cell file} {
    set paths [read_paths $file]
    set work [exec mktemp -d]
    try {
        set layout [layout::gds_read [flatten $gds $cell $work] ${cell}_flat]
        set over 0
        dict for {name spec} $paths {
            set result [measure $layout $spec $work]
            set ohms [dict get $result ohms]
            set budget [dict get $spec budget]
            set state [expr {$ohms < $budget ? "met" : "missed"}]
            if {$state eq "missed"} {
                incr over
            }
            puts [format "path %s: %.4f ohm against a budget under %s ohm, %s (%d cells, %d resistors)" \
                $name $ohms $budget $state [dict get $result cells] [dict get $result resistors]]
        }
    } finally {
        file delete -force $work
    }
    return $over
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh checks/path_resistance.tcl GDS CELL PATHS"
        exit 2
    }
    if {[catch {path::check {*}$argv} over]} {
        puts stderr $over
        exit 2
    }
    puts "paths over budget: $over"
    exit [expr {$over > 0}]
}
