# ngspice batch run

namespace eval sizing {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable number_pattern {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$}
    variable error_pattern {^\s*(Error|ERROR|Fatal|FATAL)\y|error:|simulation\(s\) aborted|Timestep too small|no such command|Unable to open|Undefined parameter|Too (few|many) parameters|is not available}
    variable run_count 0
}

# Refuses a value that is not a finite number above lowest (or at least lowest when inclusive)
proc sizing::check_number {name value lowest {inclusive 0}} {
    variable number_pattern
    if {$value eq ""} {
        return -code error -errorcode {SIZING REFUSED} "sizing: $name is missing"
    }
    if {![regexp $number_pattern $value]} {
        return -code error -errorcode {SIZING REFUSED} "sizing: $name '$value' is not a number"
    }
    if {$inclusive ? $value < $lowest : $value <= $lowest} {
        set relation [expr {$inclusive ? "at least" : "above"}]
        return -code error -errorcode {SIZING REFUSED} "sizing: $name $value must be $relation $lowest"
    }
    return [expr {double($value)}]
}

proc sizing::spice_run {args} {
    variable root
    variable error_pattern
    variable run_count
    if {[llength $args] != 1 || [string trim [lindex $args 0]] eq ""} {
        return -code error -errorcode {SIZING REFUSED} "sizing: spice_run needs one deck text"
    }
    set deck [lindex $args 0]

    # Demand one thread in the control block
    if {![regexp -nocase {(?:^|\n)\s*\.control\s*\n(.*?)\n\s*\.endc} $deck - control]} {
        return -code error -errorcode {SIZING REFUSED} "sizing: the deck has no .control block"
    }
    if {![regexp -line {^\s*set\s+num_threads\s*=\s*1\s*$} $control]} {
        return -code error -errorcode {SIZING REFUSED} "sizing: the deck's control block must hold 'set num_threads=1'"
    }

    # Write the deck and the start-up file into a fresh folder
    set folder [file join $root build sizing run_[pid]_[incr run_count]_[clock clicks]]
    file mkdir $folder
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=10"
    close $handle
    set path [file join $folder deck.sp]
    set handle [open $path w]
    puts -nonewline $handle $deck
    if {![string match *\n $deck]} { puts $handle "" }
    close $handle

    # Run with line buffering so stderr cannot split a printed number
    set command [list ngspice -b $path]
    if {[auto_execok stdbuf] ne ""} { set command [linsert $command 0 stdbuf -oL] }
    set saved [expr {[info exists ::env(SPICE_USERINIT_DIR)] ? [list $::env(SPICE_USERINIT_DIR)] : {}}]
    set ::env(SPICE_USERINIT_DIR) $folder
    set status [catch {exec {*}$command </dev/null 2>@1} output options]
    if {[llength $saved]} {
        set ::env(SPICE_USERINIT_DIR) [lindex $saved 0]
    } else {
        unset ::env(SPICE_USERINIT_DIR)
    }

    # Keep the folder of a failed run for the reader
    set bad [lsearch -all -inline -regexp [split $output \n] $error_pattern]
    if {[llength $bad]} {
        return -code error -errorcode {SIZING SPICE} \
            "sizing: ngspice reported '[string trim [lindex $bad 0]]', see $path"
    }
    if {$status} {
        set code [lindex [dict get $options -errorcode] end]
        return -code error -errorcode {SIZING SPICE} "sizing: ngspice failed (exit $code), see $path"
    }
    file delete -force $folder
    return $output
}

# Reads "name = value" lines that ngspice print and meas write
proc sizing::spice_values {output} {
    variable number_pattern
    set values [dict create]
    foreach line [split $output \n] {
        if {[regexp {^\s*(\S+)\s*=\s*(\S+)} $line - name value] && [regexp $number_pattern $value]} {
            dict set values [string tolower $name] [expr {double($value)}]
        }
    }
    return $values
}
