# pair_n build

lappend auto_path [file normalize [file join [file dirname [info script]] .. numtank]]
package require numtank

set cell pair_n
set order "D A B B A A B B A A B B A A B B A D"

# Draw
cellname rename (UNNAMED) $cell
load $cell
numtank::cross_pair nfet_g5v0d10v5 15 0.5 $order

# Write
file mkdir build/gds
gds write build/gds/$cell.gds
quit -noprompt
