# Spiral recognition case

set out $::env(NUMTANK_RECOGNITION)
set name $::env(NUMTANK_RECOGNITION_CASE)
lappend auto_path [file join [file dirname [info script]] .. .. .. numtank]
package require numtank

# Draw the case coil in a cell named like the referenced coil
set cases {
    width_off   {plain 3.5 150 14 2}
    turns_off   {plain 2.5 150 15 2}
    style_off   {symmetric 3 150 15 2}
    radius_in   {plain 3.5 150.01 15 2}
    radius_past {plain 3.5 150.015 15 2}
    unlabelled  {plain 3.5 150 15 2 -labels 0}
}
cellname rename (UNNAMED) spiral_ref
load spiral_ref
numtank::spiral {*}[dict get $cases $name]
gds write [file join $out $name.gds]
