# core_pair_p build

lappend auto_path [file normalize [file join [file dirname [info script]] .. numtank]]
package require numtank

set cell core_pair_p
set order "D [string repeat {A B B A } 10]D"

# Draw
cellname rename (UNNAMED) $cell
load $cell
numtank::cross_pair pfet_g5v0d10v5 15 0.5 $order

# Write
file mkdir build/gds
gds write build/gds/$cell.gds
quit -noprompt
