#!/usr/bin/env tclsh
# Tank wiring capacitance

namespace eval wiring {
    variable number {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$}
}

# Sums the capacitors of one extracted netlist that touch outp or outn, in fF:
# between the two, from outp to any other net and from outn to any other net
proc wiring::tank_caps {file} {
    variable number
    if {[catch {open $file r} handle]} {
        error "wiring: cannot read $file"
    }
    set text [read $handle]
    close $handle
    set between 0.0
    set outp 0.0
    set outn 0.0
    set found 0
    foreach line [split $text \n] {
        if {![regexp -nocase {^c} $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 4} {
            error "wiring: cannot read capacitor line '$line' in $file"
        }
        lassign $words - a b value
        set scaled [string map {f e-15 p e-12} [string tolower $value]]
        if {![regexp $number $scaled]} {
            error "wiring: capacitor value '$value' is not a number in $file"
        }
        set farads [expr {double($scaled)}]
        incr found
        set nets [lsort [list $a $b]]
        if {$nets eq {outn outp}} {
            set between [expr {$between + $farads * 1e15}]
        } elseif {"outp" in $nets} {
            set outp [expr {$outp + $farads * 1e15}]
        } elseif {"outn" in $nets} {
            set outn [expr {$outn + $farads * 1e15}]
        }
    }
    if {$found == 0} {
        error "wiring: $file holds no capacitor"
    }
    return [list $between $outp $outn]
}

# Returns the core's own wiring across the tank in fF, the core's capacitance
# less its cells', seen differentially: C_between + (C_outp + C_outn) / 4
proc wiring::across {core cells} {
    if {[llength $cells] == 0} {
        error "wiring: no cell netlist given"
    }
    lassign [tank_caps $core] between outp outn
    foreach cell $cells {
        lassign [tank_caps $cell] cell_between cell_outp cell_outn
        set between [expr {$between - $cell_between}]
        set outp [expr {$outp - $cell_outp}]
        set outn [expr {$outn - $cell_outn}]
    }
    return [dict create between $between outp $outp outn $outn across [expr {$between + ($outp + $outn) / 4.0}]]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] < 3} {
        puts stderr "usage: tclsh checks/tank_wiring.tcl BUDGET_FF CORE_NETLIST CELL_NETLIST ..."
        exit 2
    }
    set budget [lindex $argv 0]
    if {![regexp $wiring::number $budget]} {
        puts stderr "wiring: budget '$budget' is not a number"
        exit 2
    }
    if {[catch {wiring::across [lindex $argv 1] [lrange $argv 2 end]} result]} {
        puts stderr $result
        exit 2
    }
    set across [dict get $result across]
    puts [format "wiring between outp and outn: %.2f fF" [dict get $result between]]
    puts [format "wiring from outp: %.2f fF, from outn: %.2f fF" [dict get $result outp] [dict get $result outn]]
    puts [format "wiring across the tank: %.2f fF against a budget under %s fF, %s" $across $budget \
        [expr {$across < $budget ? "met" : "missed"}]]
    exit [expr {$across < $budget ? 0 : 1}]
}
