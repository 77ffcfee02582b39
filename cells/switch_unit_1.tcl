# switch_unit_1 build

lappend auto_path [file normalize [file join [file dirname [info script]] .. numtank]]
package require numtank

set cell switch_unit_1

# Draw, with the select line on the track of band 0
cellname rename (UNNAMED) $cell
load $cell
set unit [numtank::switch_unit 25.4 -track 0]

# Write the plate paths, each under a tenth of the switch's 3.978 ohm R_on at ff
numtank::write_paths build/paths/$cell.paths 0.3978 [dict get $unit paths]

# Write
file mkdir build/gds
gds write build/gds/$cell.gds
quit -noprompt
