# Magic .ext device reader

namespace eval layout {}

# Records of these classes carry length and width before their parameters
set layout::sized_classes {mosfet asymmetric bjt}

# Records of these classes end in a substrate and whole terminal fields
set layout::subcircuit_classes {subckt rsubckt msubckt csubckt dsubckt}

# Least word count of a device record of each other class, as Magic reads it
set layout::other_classes {fet 10 mosfet 10 asymmetric 10 bjt 10 devres 8 devcap 8 devcaprev 8 vsource 7 diode 7 pdiode 7 ndiode 7 veriloga 7}

# Returns one dict a transistor: model, x y (a point inside its gate, in Magic
# units), gate net, diffusion nets and body net. Names joined by an equiv
# record are one net, under the first of them in sort order. A transistor is a
# record whose model is an nfet or pfet of the kit, as the netlist count has it.
# Other devices are checked for a readable record and skipped, and skippedVar,
# when given, receives a dict of their models and counts.
proc layout::ext_read {path {skippedVar ""}} {
    variable sized_classes
    variable subcircuit_classes
    variable other_classes
    if {$skippedVar ne ""} {
        upvar 1 $skippedVar skipped
    }
    set skipped [dict create]
    if {![file isfile $path]} {
        error "layout: no extraction file $path"
    }
    set handle [open $path r]
    set lines [split [read $handle] "\n"]
    close $handle

    # Join the names that Magic gives one node
    set root [dict create]
    set number 0
    foreach line $lines {
        incr number
        if {![string match "equiv *" $line]} { continue }
        if {![string is list $line] || [llength $line] != 3} {
            error "layout: $path line $number is not an equiv record"
        }
        set pair [lsort [lmap name [lrange $line 1 2] {net_root $root $name}]]
        if {[lindex $pair 0] ne [lindex $pair 1]} { dict set root [lindex $pair 1] [lindex $pair 0] }
    }

    set devices {}
    set number 0
    foreach line $lines {
        incr number
        if {![string match "device *" $line]} { continue }
        if {![string is list $line] || [llength $line] < 7} {
            error "layout: $path line $number is not a device record"
        }
        lassign $line - class model x0 y0 x1 y1
        foreach value [list $x0 $y0 $x1 $y1] {
            if {![string is integer -strict $value]} {
                error "layout: $path line $number has a bad device position"
            }
        }
        set transistor [regexp {^sky130_fd_pr__[np]fet_} $model]
        if {$transistor && $class ni {mosfet msubckt}} {
            error "layout: $path line $number holds transistor $model as a $class record"
        }
        if {!$transistor && $class ni $subcircuit_classes && ![dict exists $other_classes $class]} {
            error "layout: $path line $number has an unknown device class '$class'"
        }

        # Skip length and width, then the parameters, to reach the substrate
        set rest [lrange $line 7 end]
        if {$class in $sized_classes} {
            foreach value [lrange $rest 0 1] {
                if {![string is integer -strict $value]} {
                    error "layout: $path line $number has no length and width for its $class record"
                }
            }
            set rest [lrange $rest 2 end]
        }
        while {[llength $rest] && [regexp {^[A-Za-z_][A-Za-z0-9_]*=} [lindex $rest 0]]} {
            set rest [lrange $rest 1 end]
        }
        set terminals [lrange $rest 1 end]

        # Check and skip any other device
        if {!$transistor} {
            if {$class in $subcircuit_classes} {
                if {[llength $rest] == 0 || [llength $terminals] < 3 || [llength $terminals] % 3} {
                    error "layout: $path line $number has [llength $terminals] terminal fields after its substrate, not whole terminals"
                }
            } elseif {[llength $line] < [dict get $other_classes $class]} {
                error "layout: $path line $number is a $class record of [llength $line] words, too short"
            }
            dict incr skipped $model
            continue
        }

        if {[llength $terminals] < 9 || [llength $terminals] % 3} {
            error "layout: $path line $number has [llength $terminals] terminal fields, not a gate and two diffusions"
        }
        set nets {}
        foreach {node length attributes} $terminals { lappend nets [net_root $root $node] }
        lappend devices [dict create model $model \
            x [expr {($x0 + $x1) / 2.0}] y [expr {($y0 + $y1) / 2.0}] \
            gate [lindex $nets 0] diffusion [lrange $nets 1 end] body [net_root $root [lindex $rest 0]]]
    }
    return $devices
}

proc layout::net_root {root name} {
    while {[dict exists $root $name]} { set name [dict get $root $name] }
    return $name
}
