# Spiral sweep build

lappend auto_path [file normalize [file join [file dirname [info script]] .. numtank]]
package require numtank
source [file join [file dirname [info script]] spiral_sweep.tcl]

# Draw each coil in a cell of its own and write its GDS
file mkdir build/gds
foreach {cell geometry} $spiral_sweep {
    dict with geometry {}
    cellname create $cell
    load $cell
    set coil [numtank::spiral $style $turns $radius $width $spacing -shunt $shunt]
    set path [dict get $coil path]
    puts [format "%s: %s, %s turns, radius %s um, %s um at %s um, shunt %s, %.3f um of metal5 and %.3f um of metal4 centre line" \
        $cell $style $turns $radius $width $spacing $shunt [dict get $path length metal5] [dict get $path length metal4]]
    gds write build/gds/$cell.gds
}
quit -noprompt
