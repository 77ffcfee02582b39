# Test helpers

set ::project [file normalize [file join [file dirname [info script]] ..]]
set ::scratch [file join $::project build test]
file mkdir $::scratch

# Runs a Magic script text in batch mode and returns everything it printed
proc magic_run {text} {
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set path [file join $::scratch magic_[pid]_[clock clicks].tcl]
    set handle [open $path w]
    puts $handle $text
    puts $handle "quit -noprompt"
    close $handle
    set status [catch {exec magic -dnull -noconsole -rcfile $rc $path </dev/null 2>@1} output]
    file delete $path
    return $output
}

# Runs the layout check as CI does; returns {exit-code output}
proc layout_check {args} {
    set status [catch {exec tclsh [file join $::project checks layout_check.tcl] {*}$args 2>@1} output]
    return [list $status $output]
}

# Reads "name = value" figures from check output
proc figure {output name} {
    if {[regexp -line "^$name = (\\S+)\$" $output - value]} { return $value }
    return "none"
}
