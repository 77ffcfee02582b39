# Cell netlist splice for extracted netlists

namespace eval splice_cell {}

proc splice_cell::refuse {message} {
    error "numtank: $message"
}

# Returns the lines of a netlist's text with continuation lines joined
proc splice_cell::joined {text what} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match +* $line]} {
            if {![llength $lines]} {
                refuse "$what: continuation line with nothing before it"
            }
            lset lines end "[lindex $lines end] [string trim [string range $line 1 end]]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Reads the one subcircuit of a netlist's text; returns a dict of its
# comments before .subckt, name, ports and body lines
proc splice_cell::read_subckt {text what} {
    set head {}
    set body {}
    set name ""
    set ends 0
    foreach line [joined $text $what] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {$name ne ""} {
                refuse "$what holds more than one .subckt"
            }
            if {[llength $words] < 3} {
                refuse "$what: .subckt line without ports: $line"
            }
            set name [lindex $words 1]
            set ports [lrange $words 2 end]
        } elseif {$first eq ".ends"} {
            if {$name eq "" || $ends} {
                refuse "$what: .ends without its .subckt"
            }
            set ends 1
        } elseif {$name eq ""} {
            if {$line ne "" && ![string match {\**} $line] && ![string match .include* $first]} {
                refuse "$what: line before the .subckt: $line"
            }
            lappend head $line
        } elseif {$ends} {
            if {$line ne "" && ![string match {\**} $line] && $first ne ".end"} {
                refuse "$what: line after the .ends: $line"
            }
        } elseif {$line ne "" && ![string match {\**} $line]} {
            lappend body $words
        }
    }
    if {$name eq "" || !$ends} {
        refuse "$what holds no whole .subckt"
    }
    return [dict create head $head name $name ports $ports body $body]
}

# Returns the nets and the model and parameters of one element; kinds are
# x (subcircuit devices), r and c
proc splice_cell::element {words what} {
    set kind [string tolower [string index [lindex $words 0] 0]]
    switch -- $kind {
        x {
            set model [lsearch -inline -regexp $words {^sky130_}]
            if {$model eq ""} {
                refuse "$what: device with no kit model: [join $words]"
            }
            set position [lsearch -exact $words $model]
            set nets [lrange $words 1 [expr {$position - 1}]]
            set rest [lrange $words $position end]
            foreach param [lrange $rest 1 end] {
                if {![regexp {^[A-Za-z]+=\S+$} $param]} {
                    refuse "$what: unread parameter '$param' in: [join $words]"
                }
            }
        }
        r - c {
            if {[llength $words] != 4} {
                refuse "$what: [string toupper $kind] line without two nets and a value: [join $words]"
            }
            set nets [lrange $words 1 2]
            set rest [lrange $words 3 end]
        }
        default {
            refuse "$what: unread element: [join $words]"
        }
    }
    if {[llength $nets] < 2} {
        refuse "$what: element with fewer than two nets: [join $words]"
    }
    return [dict create kind $kind name [lindex $words 0] nets $nets rest $rest]
}

# Returns the base net of a piece that an "rc" extraction split off (NET__piece)
proc splice_cell::base {net} {
    set cut [string first __ $net]
    if {$cut > 0} {
        return [string range $net 0 [expr {$cut - 1}]]
    }
    return $net
}

# Returns the instance line of the schematic's top subcircuit, by name
proc splice_cell::instance {schematic name} {
    set found {}
    foreach words [dict get $schematic body] {
        if {[string equal -nocase [lindex $words 0] $name]} {
            lappend found $words
        }
    }
    if {[llength $found] != 1} {
        refuse "the schematic [dict get $schematic name] holds [llength $found] instances named $name"
    }
    set words [lindex $found 0]
    return [dict create nets [lrange $words 1 end-1] cell [lindex $words end]]
}

# Puts the cell's netlist in place of the instance's devices in the flat
# netlist; returns the new netlist's text
proc splice_cell::splice {core_text schematic_text instance cell_text} {
    set core [read_subckt $core_text "the flat netlist"]
    set schematic [read_subckt $schematic_text "the schematic"]
    set cell [read_subckt $cell_text "the cell's netlist"]
    if {![string equal -nocase [dict get $schematic name] [dict get $core name]]} {
        refuse "the schematic is [dict get $schematic name] and the flat netlist [dict get $core name]"
    }
    set placed [instance $schematic $instance]
    if {![string equal -nocase [dict get $placed cell] [dict get $cell name]]} {
        refuse "$instance places [dict get $placed cell], the cell's netlist holds [dict get $cell name]"
    }
    set outer [dict get $placed nets]
    set inner [dict get $cell ports]
    if {[llength $outer] != [llength $inner]} {
        refuse "$instance has [llength $outer] nets and [dict get $cell name] [llength $inner] ports"
    }
    set prefix [string tolower $instance]_

    # Map the cell's ports and pieces onto the flat nets, its inner nets under the prefix
    set ports [dict create]
    foreach net $inner top $outer {
        dict set ports $net $top
    }
    set devices {}
    set kept {}
    foreach words [dict get $cell body] {
        set item [element $words "the cell's netlist"]
        set nets {}
        set inside 0
        foreach net [dict get $item nets] {
            set root [base $net]
            if {[dict exists $ports $root]} {
                set mapped [dict get $ports $root]
                if {$net ne $root} {
                    append mapped __$prefix[string range $net [expr {[string length $root] + 2}] end]
                }
            } else {
                set mapped $prefix$net
                set inside 1
            }
            lappend nets $mapped
        }

        # The flat netlist holds the capacitance between the cell's ports already
        if {[dict get $item kind] eq "c" && !$inside} {
            continue
        }
        if {[dict get $item kind] eq "x"} {
            lappend devices [join [dict get $item rest]]
        }
        set name [dict get $item name]
        lappend kept [join [concat [list "[string index $name 0]${prefix}[string range $name 1 end]"] $nets [dict get $item rest]]]
    }

    # Take out the instance's devices and the capacitance on its inner nets,
    # keeping what couples them to nets of the rest of the core
    set taken {}
    set lines {}
    set outer_nets [lsort -unique $outer]
    foreach words [dict get $core body] {
        set item [element $words "the flat netlist"]
        set inside 0
        set foreign 0
        foreach net [dict get $item nets] {
            set root [base $net]
            if {[string match $prefix* $root]} {
                set inside 1
            } elseif {$root ni $outer_nets} {
                set foreign 1
            }
        }
        if {$inside && [dict get $item kind] eq "x"} {
            if {$foreign} {
                refuse "the flat netlist's [dict get $item name] joins $instance's nets to others: [join $words]"
            }
            lappend taken [join [dict get $item rest]]
            continue
        }
        if {$inside && !$foreign} {
            continue
        }
        lappend lines [join $words]
    }
    if {![llength $taken]} {
        refuse "the flat netlist holds no device of $instance"
    }
    if {[lsort $taken] ne [lsort $devices]} {
        refuse "the flat netlist's devices of $instance ([llength $taken]) are not those of the cell's netlist ([llength $devices])"
    }

    set out [dict get $core head]
    lappend out ".subckt [dict get $core name] [join [dict get $core ports]]"
    lappend out {*}$lines
    lappend out "* $instance, [dict get $cell name], from its own netlist"
    lappend out {*}$kept
    lappend out ".ends [dict get $core name]"
    return [join $out \n]
}

# Reads a file whole
proc splice_cell::slurp {path} {
    if {![file readable $path]} {
        refuse "cannot read $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Splice one cell into one flat netlist and write the result
proc splice_cell::convert {core schematic instance cell output} {
    set text [splice [slurp $core] [slurp $schematic] $instance [slurp $cell]]
    set handle [open $output w]
    puts $handle "* Generated by benches/splice_cell.tcl from $core, with $instance from $cell"
    puts $handle $text
    close $handle
}

if {[info exists argv0] && [::file tail $argv0] eq [::file tail [info script]]} {
    if {[llength $argv] != 5} {
        puts stderr "usage: tclsh benches/splice_cell.tcl FLAT SCHEMATIC INSTANCE CELL OUTPUT"
        exit 2
    }
    if {[catch {splice_cell::convert {*}$argv} message]} {
        puts stderr $message
        exit 1
    }
}
