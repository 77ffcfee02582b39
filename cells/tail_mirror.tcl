# tail_mirror build

lappend auto_path [file normalize [file join [file dirname [info script]] .. numtank]]
package require numtank
if {[info commands numtank::tail_mirror] eq ""} {
    source [file join $numtank::home tail_mirror.tcl]
}

set cell tail_mirror

# Draw 100 output units of 4/0.5 um around the reference
cellname rename (UNNAMED) $cell
load $cell
set mirror [numtank::tail_mirror 100 4 0.5]
puts "tail_mirror: [dict get $mirror drains] drain strips, [dict get $mirror grounds] vss strips, reference at [dict get $mirror reference] um, row centre at [dict get $mirror centre] um, outline [dict get $mirror bbox] um"

# Write
file mkdir build/gds
gds write build/gds/$cell.gds
quit -noprompt
