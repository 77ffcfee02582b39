# Junction sidewall as its capacitance

source [file join [file dirname [file normalize [info script]]] splice_cell.tcl]

namespace eval sidewall_cap {
    variable model sky130_fd_pr__diode_pw2nd_05v5
    variable corners {tt {process tt temp 27} ss {process ss temp 85} ff {process ff temp -40}}
    variable number {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$}
    variable tnom 27
}

# Reads the first match of a pattern in a kit file, refusing a file or value
# that is not there
proc sidewall_cap::kit_value {path pattern what} {
    variable number
    set text [splice_cell::slurp $path]
    if {![regexp -line $pattern $text - value] || ![regexp $number $value]} {
        splice_cell::refuse "no $what in $path"
    }
    return [expr {double($value)}]
}

# Returns the pw2nd junction's sidewall terms from the kit's model: cjsw in F
# per um of perimeter at the nominal corner, ctp and tref
proc sidewall_cap::kit_sidewall {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        splice_cell::refuse "PDK_ROOT is not set, so the kit's junction model cannot be read"
    }
    set models [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous models_diodes.spice]
    set text [splice_cell::slurp $models]
    set start [string first ".subckt  sky130_fd_pr__diode_pw2nd_05v5 a c" $text]
    set stop [string first ".ends sky130_fd_pr__diode_pw2nd_05v5\n" $text $start]
    if {$start < 0 || $stop < 0} {
        splice_cell::refuse "no sky130_fd_pr__diode_pw2nd_05v5 subcircuit in $models"
    }
    set body [string range $text $start $stop]
    set values {}
    foreach {key pattern} {
        cjsw {^\+ cjsw = \{([-+0-9.eE]+)\*1e-6\*sw_func_nsd_pw_cj\}}
        ctp {^\+ ctp = ([-+0-9.eE]+)}
        tref {^\+ tref = ([-+0-9.eE]+)}
    } {
        if {![regexp -line $pattern $body - value] || ![string is double -strict $value]} {
            splice_cell::refuse "no $key in the junction model of $models"
        }
        dict set values $key $value
    }

    # With perimeter in um and the netlist's scale of 1e-6, cjsw in F/m reads per um
    dict set values cjsw [expr {[dict get $values cjsw] * 1e-6}]
    return $values
}

# Returns the sidewall capacitance in F per um of perimeter at a corner, from
# the kit's corner files, at the corner_factor of 1 that signoff's decks set.
# The kit's sidewall grading of 0.0009 makes it a constant to 0.1 % over the
# control range.
proc sidewall_cap::per_um {corner} {
    variable corners
    if {![dict exists $corners $corner]} {
        splice_cell::refuse "unknown corner '$corner', use one of [join [dict keys $corners] {, }]"
    }
    set values [kit_sidewall]
    set kit [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous]
    set process [dict get $corners $corner process]
    set temp [dict get $corners $corner temp]

    # Take the corner's junction capacitance against its nominal
    set corner_file [file join $kit parameters_fet_$process.spice]
    set text [splice_cell::slurp $corner_file]
    if {![regexp -line {^\.param sw_nsd_pw_cj = \{([-+0-9.eE]+)\+corner_factor\*([-+0-9.eE]+)\}} $text - base shift]
        || ![string is double -strict $base] || ![string is double -strict $shift]} {
        splice_cell::refuse "no sw_nsd_pw_cj in $corner_file"
    }
    set nominal [kit_value [file join $kit models_global.spice] {sw_func_nsd_pw_cj = \{sw_nsd_pw_cj/([-+0-9.eE]+)\}} "sw_func_nsd_pw_cj"]
    set scale [expr {($base + $shift) / $nominal}]
    set warm [expr {1 + [dict get $values ctp] * ($temp - [dict get $values tref])}]
    return [expr {[dict get $values cjsw] * $scale * $warm}]
}

# Returns the value and tc1 of a capacitor that gives perimeter um of
# sidewall at whatever corner and temperature the deck sets, from the terms
# of kit_sidewall. The value reads the kit's own sw_func_nsd_pw_cj. The kit's
# ctp counts from its tref, and ngspice's tc1 from its tnom of 27 C, so the
# value is moved to 27 C.
proc sidewall_cap::capacitor {perimeter values} {
    variable tnom
    set shift [expr {1 + [dict get $values ctp] * ($tnom - [dict get $values tref])}]
    return [list [format "{%.6g*sw_func_nsd_pw_cj}" [expr {$perimeter * [dict get $values cjsw] * $shift}]] \
        [format "tc1=%.6g" [expr {[dict get $values ctp] / $shift}]]]
}

# Moves each junction's perimeter out of the kit instance into a capacitor
# between its cathode and anode, of the kit's expression or, for a netlist
# that signoff reads, of its value at one corner
proc sidewall_cap::convert_text {text {corner ""}} {
    variable model
    variable number
    if {$corner ne ""} {
        set per_um [per_um $corner]
    } else {
        set terms [kit_sidewall]
    }
    set out {}
    set moved 0
    foreach line [splice_cell::joined $text "the netlist"] {
        set words [regexp -all -inline {\S+} $line]
        if {[lsearch -exact $words $model] != 3} {
            if {[lsearch -exact $words $model] >= 0} {
                splice_cell::refuse "junction line without two nets: $line"
            }
            lappend out $line
            continue
        }
        lassign $words name anode cathode
        set params [dict create]
        foreach param [lrange $words 4 end] {
            if {![regexp {^([a-z]+)=(\S+)$} [string tolower $param] - key value] || ![regexp $number $value]} {
                splice_cell::refuse "unread parameter '$param' in: $line"
            }
            dict set params $key $value
        }
        if {![dict exists $params perim] || ![dict exists $params area]} {
            splice_cell::refuse "junction without area and perimeter: $line"
        }
        set count 1
        foreach key {m mult} {
            if {[dict exists $params $key]} {
                set count [dict get $params $key]
            }
        }
        set perimeter [expr {double([dict get $params perim])}]
        dict set params perim 0
        set kept [list $name $anode $cathode $model]
        dict for {key value} $params {
            lappend kept $key=$value
        }
        lappend out [join $kept]
        if {$corner eq ""} {
            lappend out [join [concat [list Csw_$name $cathode $anode] [capacitor [expr {$perimeter * $count}] $terms]]]
        } else {
            lappend out [format "Csw_%s %s %s %.6g" $name $cathode $anode [expr {$per_um * $perimeter * $count}]]
        }
        incr moved
    }
    if {!$moved} {
        splice_cell::refuse "the netlist holds no $model"
    }
    return [join $out \n]
}

# Reads one netlist and writes its stand-in, for one corner if given
proc sidewall_cap::convert {input output {corner ""}} {
    set text [convert_text [splice_cell::slurp $input] $corner]
    set handle [open $output w]
    puts $handle "* Generated by benches/sidewall_cap.tcl from $input[expr {$corner eq "" ? "" : " at $corner"}]"
    puts $handle $text
    close $handle
}

if {[info exists argv0] && [::file tail $argv0] eq [::file tail [info script]]} {
    if {[llength $argv] ni {2 3}} {
        puts stderr "usage: tclsh benches/sidewall_cap.tcl INPUT OUTPUT ?CORNER?"
        exit 2
    }
    if {[catch {sidewall_cap::convert {*}$argv} message]} {
        puts stderr $message
        exit 1
    }
}
