# Inductor bench

namespace eval bench {
    variable project [file normalize [file join [file dirname [info script]] ..]]
    variable number {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$}
    # Keys of one geometry entry, in the model writer's option order
    variable keys {style turns radius width spacing shunt}
}

# Reads the geometry table, a Tcl file that sets spiral_sweep to a dict of
# cell name to {style S turns N radius R width W spacing S shunt 0|1}. The
# file runs in a safe interpreter, which can set variables and nothing else.
proc bench::read_geometry {path} {
    variable keys
    variable number

    # Read the table
    if {[catch {open $path r} handle]} {
        error "inductor: cannot read the geometry table $path"
    }
    set script [read $handle]
    close $handle
    set safe [interp create -safe]
    set failed [catch {$safe eval $script; $safe eval {set spiral_sweep}} text]
    interp delete $safe
    if {$failed} {
        error "inductor: $path sets no spiral_sweep: [lindex [split $text \n] 0]"
    }
    if {[catch {dict size $text}] || [dict size $text] == 0 || [llength $text] != 2 * [dict size $text]} {
        error "inductor: $path sets spiral_sweep to no dict of cell names to geometries, each cell once"
    }

    # Check each entry
    dict for {cell entry} $text {
        if {[catch {dict size $entry}] || [lsort [dict keys $entry]] ne [lsort $keys] || [llength $entry] != 2 * [llength $keys]} {
            error "inductor: $path gives $cell '$entry', where an entry holds [join $keys {, }] once each"
        }
        foreach key {turns radius width spacing} {
            if {![regexp $number [dict get $entry $key]]} {
                error "inductor: $path gives $cell a $key '[dict get $entry $key]' that is not a number"
            }
        }
        if {[dict get $entry style] ni {symmetric plain} || [dict get $entry shunt] ni {0 1}} {
            error "inductor: $path gives $cell style '[dict get $entry style]' and shunt '[dict get $entry shunt]', where style is symmetric or plain and shunt 0 or 1"
        }
    }
    return $text
}

# Runs one tool and returns all it printed, or fails with its last line
proc bench::run {what cell command} {
    if {[catch {exec {*}$command 2>@1} output]} {
        set lines [lsearch -all -inline -not -exact [split [string trim $output] \n] "child process exited abnormally"]
        error "inductor: $cell: $what failed: [lindex $lines end]"
    }
    return $output
}

# Returns the positive number printed as "name = number"
proc bench::figure {output name what cell} {
    variable number
    if {![regexp -line "^$name = (\\S+)\$" $output - value] || ![regexp $number $value] || $value <= 0} {
        error "inductor: $cell: $what printed no positive $name"
    }
    return $value
}

# Returns the error of a value against a reference, in % of the reference
proc bench::error_pct {value reference} {
    if {$reference <= 0} {
        error "inductor: reference $reference is not above zero"
    }
    return [expr {abs($value - $reference) / double($reference) * 100}]
}

# Measures one cell and returns its library and cross-check figures
proc bench::measure {cell geometry options} {
    variable keys

    # Find the layout
    set gds [file join [dict get $options -dir] $cell.gds]
    if {![file isfile $gds]} {
        error "inductor: $cell: no layout $gds"
    }
    set work [dict get $options -work]

    # Write the library model
    set arguments {}
    foreach key $keys {
        lappend arguments -$key [dict get $geometry $key]
    }
    set output [run "the model writer" $cell [concat [dict get $options -model] $arguments \
        [list -name $cell -output [file join $work $cell.spice]]]]
    set l_library [figure $output l_nh "the model writer" $cell]
    set r_library [figure $output r_dc_ohm "the model writer" $cell]

    # Sum over the drawn segments
    set segments [file join $work $cell.segments]
    set messages [file join $work $cell.segments.log]
    if {[catch {exec {*}[dict get $options -segments] $gds $cell > $segments 2> $messages}]} {
        set handle [open $messages r]
        set last [lindex [split [string trim [read $handle]] \n] end]
        close $handle
        error "inductor: $cell: the segment reader failed: $last"
    }
    set output [run "the partial-inductance sum" $cell [concat [dict get $options -greenhouse] [list $segments]]]
    set l_sum [figure $output l_nh "the partial-inductance sum" $cell]

    # Measure R with Magic, keeping the reason where Magic cannot give it
    set r_magic ""
    set r_reason ""
    if {[catch {
        set output [run "Magic's resistance" $cell [concat [dict get $options -resistance] [list $gds $cell]]]
        set r_magic [figure $output r_magic_ohm "Magic's resistance" $cell]
    } message]} {
        set r_reason $message
    }

    return [dict create l_library $l_library l_sum $l_sum r_library $r_library r_magic $r_magic r_reason $r_reason]
}

proc bench::main {arguments} {
    variable project

    # Read the options and the cells
    set work [expr {[info exists ::env(SIGNOFF_DIR)] ? [file join $::env(SIGNOFF_DIR) inductor] : [file join $project build inductor]}]
    set options [dict create -geometry [file join $project cells spiral_sweep.tcl] -dir [file join $project build gds] -work $work \
        -model [list tclsh [file join $project models coil_model.tcl]] \
        -segments [list tclsh [file join $project checks spiral_segments.tcl]] \
        -greenhouse [list python3 [file join $project crosscheck coil_filaments.py] greenhouse] \
        -resistance [list tclsh [file join $project checks spiral_resistance.tcl]]]
    set cells {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        if {[string match -* $word]} {
            if {![dict exists $options $word] || ![llength $arguments]} {
                error "inductor: '$word' is not an option with a value (options: [join [dict keys $options] {, }])"
            }
            set arguments [lassign $arguments value]
            dict set options $word $value
        } elseif {$word in $cells} {
            error "inductor: $word is listed twice"
        } else {
            lappend cells $word
        }
    }
    if {![llength $cells]} {
        error "inductor: no cell to measure"
    }

    # Find every cell in the table
    set table [read_geometry [dict get $options -geometry]]
    foreach cell $cells {
        if {![dict exists $table $cell]} {
            error "inductor: $cell is not in the geometry table [dict get $options -geometry]"
        }
    }
    file mkdir [dict get $options -work]

    # Measure every cell before printing any figure. A cell whose R Magic
    # cannot give prints its reason and no r_error_pct, so that the
    # resistance row reads as not measured while L is still judged.
    set figures {}
    foreach cell $cells {
        puts "measuring $cell"
        set found [measure $cell [dict get $table $cell] $options]
        dict with found {
            set l_error [error_pct $l_library $l_sum]
            puts [format "%s: L %.4f nH in the library against %.4f nH summed over the drawn segments (%.3f %%)" \
                $cell $l_library $l_sum $l_error]
            if {$r_reason eq ""} {
                set r_error [error_pct $r_library $r_magic]
                puts [format "%s: R_dc %.4f ohm in the library against %.4f ohm from Magic (%.3f %%)" \
                    $cell $r_library $r_magic $r_error]
            } else {
                set r_error ""
                puts [format "%s: R_dc %.4f ohm in the library, not measured by Magic: %s" $cell $r_library $r_reason]
            }
        }
        lappend figures $l_error $r_error
    }

    # Print the figures
    foreach {l_error r_error} $figures {
        puts [format "l_error_pct = %.3f" $l_error]
        if {$r_error ne ""} {
            puts [format "r_error_pct = %.3f" $r_error]
        }
    }
    puts "points = [llength $cells]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {bench::main $argv} message]} {
        puts stderr [lindex [split $message \n] 0]
        exit 1
    }
}
