# Unit tests

package require tcltest

set here [file dirname [file normalize [info script]]]
# Keep one log a process, so that two runs in one checkout never share it
set log [file join $here .. build test unit_[pid].txt]
file mkdir [file dirname $log]
file delete $log

# Known misses: test name and reason, one a line
set listed [dict create]
set handle [open [file join $here misses.txt] r]
foreach line [split [read $handle] "\n"] {
    if {[regexp {^\s*(#|$)} $line]} { continue }
    if {![regexp {^(\S+)\s+(.+)$} $line - name reason]} {
        puts "misses.txt: cannot read line '$line'"
        exit 1
    }
    dict set listed $name $reason
}
close $handle

tcltest::configure -testdir $here -singleproc 1 -outfile $log -verbose e {*}$argv
tcltest::runAllTests

set handle [open $log r]
set text [read $handle]
close $handle
puts -nonewline $text

if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $text - total passed skipped failed]} {
    puts "unit tests: no tcltest summary"
    exit 1
}
set failures [regexp -all -inline -line {^==== (\S+) FAILED$} $text]
set names [lsort -unique [lmap {all name} $failures {set name}]]
set unlisted {}
foreach name $names {
    if {[dict exists $listed $name]} {
        puts "listed miss: $name ([dict get $listed $name])"
    } else {
        lappend unlisted $name
    }
}
dict for {name reason} $listed {
    if {$name ni $names} { puts "listed miss now passes: $name" }
}
set errors [regexp -all {Test file error|error sourcing} $text]
puts "unit tests: $passed passed, [llength $unlisted] failed, [llength $names] failing in all ([expr {[llength $names] - [llength $unlisted]}] listed misses), $skipped skipped"
if {[llength $unlisted] || $errors || $skipped || [llength $names] != $failed} {
    exit 1
}
