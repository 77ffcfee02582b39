# Magic .ext device reader

# Returns one dict a device: model, x y (a point inside its gate, in Magic
# units), gate net and diffusion nets. Names joined by an equiv record are one
# net, under the first of them in sort order.
proc layout::ext_read {path} {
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
        set rest [lrange $line 7 end]
        while {[llength $rest] && [regexp {^[A-Za-z_][A-Za-z0-9_]*=} [lindex $rest 0]]} {
            set rest [lrange $rest 1 end]
        }
        if {$class eq "mosfet"} {
            # a plain mosfet record carries length and width before its nodes
            set rest [lrange $rest 2 end]
        }
        set terminals [lrange $rest 1 end]
        if {[llength $terminals] < 9 || [llength $terminals] % 3} {
            error "layout: $path line $number has [llength $terminals] terminal fields, not a gate and two diffusions"
        }
        set nets {}
        foreach {node length attributes} $terminals { lappend nets [net_root $root $node] }
        lappend devices [dict create model $model \
            x [expr {($x0 + $x1) / 2.0}] y [expr {($y0 + $y1) / 2.0}] \
            gate [lindex $nets 0] diffusion [lrange $nets 1 end]]
    }
    return $devices
}

proc layout::net_root {root name} {
    while {[dict exists $root $name]} { set name [dict get $root $name] }
    return $name
}
