# switch_unit_2 build

lappend auto_path [file normalize [file join [file dirname [info script]] .. numtank]]
package require numtank

set cell switch_unit_2

# Draw, with the select line on the track of band 1
cellname rename (UNNAMED) $cell
load $cell
numtank::switch_unit 24.9 -track 1

# Write
file mkdir build/gds
gds write build/gds/$cell.gds
quit -noprompt
