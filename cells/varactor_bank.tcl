# varactor_bank build

# Load the unit's procedures without building the unit
set draw_only 1
source [file join [file dirname [info script]] varactor_unit.tcl]

set cell varactor_bank
set axis 220

# Draw the two units mirrored about the axis
puts "drawing $cell"
cellname rename (UNNAMED) $cell
load $cell
set left [varactor_unit $axis 1]
set right [varactor_unit $axis -1]

# Label the ports, vctrl where the two control strips meet on the axis
lassign [dict get $left vctrl] x y layer
set spots [list outp [dict get $left out] outn [dict get $right out] \
    vctrl [list $axis $y $layer] vss [dict get $left vss]]
set index 0
foreach {port spot} $spots {
    unit_port $port $spot [incr index]
}

# Write
file mkdir build/gds
gds write build/gds/$cell.gds
puts "wrote build/gds/$cell.gds"
quit -noprompt
