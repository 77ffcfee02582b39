# bank build

lappend auto_path [file normalize [file join [file dirname [info script]] .. numtank]]
package require numtank

set cell bank
set sides {25.4 24.9 24.5 23.95}

# Draw
cellname rename (UNNAMED) $cell
load $cell

# Stack the units from unit 1 at the bottom, each on its band's track and
# crossed by the tracks of the units above it
set top 0
set units {}
foreach side $sides index {0 1 2 3} {
    puts "drawing unit [expr {$index + 1}] at y = $top um"
    set unit [numtank::switch_unit $side -y $top -track $index -through [lrange {0 1 2 3} $index+1 end] -labels 0]
    lappend units $unit
    set top [lindex [dict get $unit bbox] 3]
}

# Lay a tank bus of met4 and met5 over each column of top plates. The via4
# fields stay in the gaps between plates, because Magic paints via4 over a
# plate's mimcc and so cuts the top plate off its met4.
set buses {}
foreach name {outp outn} column {0 1} {
    set plates [lmap unit $units {dict get [lindex [dict get $unit mims] $column] capm}]
    set x0 [tcl::mathfunc::min {*}[lmap plate $plates {lindex $plate 0}]]
    set x1 [tcl::mathfunc::max {*}[lmap plate $plates {lindex $plate 2}]]
    numtank::rect metal4 $x0 0 $x1 $top
    numtank::rect metal5 $x0 0 $x1 $top
    set gap_y0 0.3
    foreach plate [concat $plates [list [list 0 [expr {$top + 0.2}] 0 0]]] {
        set gap_y1 [expr {[lindex $plate 1] - 0.5}]
        numtank::rect via4 [expr {$x0 + 0.3}] $gap_y0 [expr {$x1 - 0.3}] $gap_y1
        set gap_y0 [expr {[lindex $plate 3] + 0.5}]
    }
    dict set buses $name [list $x0 0 $x1 $top]
}

# Label the buses at their middle and the tracks at the bottom edge
set spine [dict get [lindex $units 0] spine]
set labels [list \
    outp metal4 [expr {([lindex [dict get $buses outp] 0] + [lindex [dict get $buses outp] 2]) / 2.0}] [expr {$top / 2.0}] \
    outn metal4 [expr {([lindex [dict get $buses outn] 0] + [lindex [dict get $buses outn] 2]) / 2.0}] [expr {$top / 2.0}] \
    band3 metal4 [dict get $spine 3] 0.2 \
    band2 metal4 [dict get $spine 2] 0.2 \
    band1 metal4 [dict get $spine 1] 0.2 \
    band0 metal4 [dict get $spine 0] 0.2 \
    vdd metal4 [dict get $spine vdd] 0.2 \
    vss metal4 [dict get $spine vss] 0.2]
set index 0
foreach {port layer lx ly} $labels {
    box values [numtank::snap $lx]um [numtank::snap $ly]um [numtank::snap $lx]um [numtank::snap $ly]um
    label $port c $layer
    port $port make [incr index]
}

# Write
file mkdir build/gds
gds write build/gds/$cell.gds
quit -noprompt
