# Transistor count of one cell in a SPICE netlist

proc layout::netlist_devices {path cell} {
    if {![file isfile $path]} {
        error "layout: no netlist $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    # Join continuation lines
    set text [regsub -all {\n\+} $text " "]
    set inside 0
    set found 0
    set count 0
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[llength $words] == 0} { continue }
        if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq [string tolower $cell]} {
            set inside 1
            set found 1
        } elseif {$inside && [lindex $words 0] eq ".ends"} {
            set inside 0
        } elseif {$inside && [string match x* [lindex $words 0]]} {
            foreach word [lrange $words 1 end] {
                if {[regexp {^sky130_fd_pr__[np]fet_} $word]} { incr count; break }
            }
        }
    }
    if {!$found} {
        error "layout: netlist $path holds no subcircuit $cell"
    }
    return $count
}
