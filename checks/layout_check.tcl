#!/usr/bin/env tclsh
# Layout check

set here [file dirname [file normalize [info script]]]
foreach part {gds_read polygon_rects ext_read rects enclosure rings fingers pair_figures row_figures netlist_devices} {
    source [file join $here layout $part.tcl]
}

# Extracts one flat cell with Magic and returns {nm_per_unit transistors skipped},
# where skipped counts the other devices by model
proc extract_devices {gds cell} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "layout: PDK_ROOT is not set"
    }
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    if {![file isfile $rc]} {
        error "layout: no Magic start-up file $rc"
    }
    set work [exec mktemp -d]
    set script [file join $work extract.tcl]
    set handle [open $script w]
    puts $handle [string map [list @GDS@ [file normalize $gds] @CELL@ $cell @WORK@ $work] {
        cd @WORK@
        gds read @GDS@
        load @CELL@
        box values 0um 0um 1um 1um
        puts "numtank_units [lindex [box values] 2]"
        extract all
        quit -noprompt
    }]
    close $handle
    if {[catch {exec magic -dnull -noconsole -rcfile $rc $script </dev/null 2>@1} output]} {
        file delete -force $work
        error "layout: Magic failed on $cell: [lindex [split $output \n] end]"
    }
    if {![regexp {numtank_units (\d+)} $output - per_um] || $per_um <= 0} {
        file delete -force $work
        error "layout: Magic gave no unit size for $cell"
    }
    if {[catch {layout::ext_read [file join $work $cell.ext] skipped} devices]} {
        file delete -force $work
        error $devices
    }
    file delete -force $work
    return [list [expr {1000.0 / $per_um}] $devices $skipped]
}

# Measures one cell. Mode pair takes rings, a list of p and n, outermost
# last. Mode rows finds every finger row and every ring itself.
proc measure_cell {gds cell mode rings netlist} {
    set shapes [layout::gds_read $gds $cell]
    lassign [extract_devices $gds $cell] nm_per_unit devices skipped
    if {[llength $devices] == 0} {
        error "layout: Magic found no transistor in $cell"
    }

    # The layout measured must be the one in the netlist under sign-off
    if {$netlist ne ""} {
        set listed [layout::netlist_devices $netlist $cell]
        if {$listed != [llength $devices]} {
            error "layout: $cell has [llength $devices] transistors in its layout but $listed in $netlist"
        }
    }
    set lines {}
    if {[dict size $skipped]} {
        set counts [lmap {model count} $skipped {string cat "$count $model"}]
        lappend lines "$cell: not measured: [join $counts {, }]"
    }

    # Measure the rows and every ring they sit in
    if {$mode eq "rows"} {
        set rows [layout::row_figures [layout::fingers $shapes $devices $nm_per_unit]]
        lassign [layout::cell_rings $shapes [dict get $rows rows]] gaps ring_lines
        set count [llength [dict get $rows lines]]
        set lines [linsert $lines 0 "$cell: [llength $devices] transistors in $count row[expr {$count == 1 ? {} : {s}}], row ends without a dummy [dict get $rows missing_dummies], ring gaps $gaps"]
        foreach line [concat [dict get $rows lines] $ring_lines] { lappend lines "  $line" }
        return [dict create missing_dummies [dict get $rows missing_dummies] ring_gaps $gaps lines $lines]
    }

    # Measure the pair and the rings asked for
    set pair [layout::pair_figures $shapes $devices $nm_per_unit]
    set gaps 0
    set detail {}
    foreach kind $rings {
        lassign [layout::ring_gaps $shapes $kind] count layers
        incr gaps $count
        lappend detail "$kind ring: [join $layers { }]"
    }
    set lines [linsert $lines 0 [format "%s: %d fingers, devices on gates %s, centroid offset %.1f nm, row ends without a dummy %d, ring gaps %d (%s)" \
        $cell [dict get $pair fingers] [join [dict get $pair devices] { and }] [dict get $pair offset_nm] \
        [dict get $pair missing_dummies] $gaps [join $detail {; }]]]
    return [dict create offset_nm [dict get $pair offset_nm] missing_dummies [dict get $pair missing_dummies] ring_gaps $gaps lines $lines]
}

proc main {arguments} {
    set folder build/gds
    set netlist [expr {[info exists ::env(SIGNOFF_NETLIST)] ? $::env(SIGNOFF_NETLIST) : ""}]
    set cells {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        if {$word eq "-dir"} {
            set arguments [lassign $arguments folder]
        } elseif {$word eq "-netlist"} {
            set arguments [lassign $arguments netlist]
        } elseif {[regexp {^([A-Za-z0-9_]+):rows$} $word - cell]} {
            lappend cells $cell rows {}
        } elseif {[regexp {^([A-Za-z0-9_]+):([pn](,[pn])*)$} $word - cell rings]} {
            lappend cells $cell pair [split $rings ,]
        } else {
            error "layout: argument '$word' is neither CELL:RINGS (rings from p and n, such as pair_p:n,p) nor CELL:rows"
        }
    }
    if {[llength $cells] == 0} {
        error "layout: no cell to check"
    }

    set worst_offset ""
    set dummies 0
    set gaps 0
    foreach {cell mode rings} $cells {
        puts "checking $cell"
        set figures [measure_cell [file join $folder $cell.gds] $cell $mode $rings $netlist]
        puts [join [dict get $figures lines] \n]
        if {$mode eq "pair"} {
            set worst_offset [expr {$worst_offset eq "" ? [dict get $figures offset_nm] : max($worst_offset, [dict get $figures offset_nm])}]
        }
        incr dummies [dict get $figures missing_dummies]
        incr gaps [dict get $figures ring_gaps]
    }
    if {$worst_offset ne ""} {
        puts [format "centroid_offset_nm = %.1f" $worst_offset]
    }
    puts "missing_dummies = $dummies"
    puts "ring_gaps = $gaps"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
