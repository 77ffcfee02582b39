# Coil resistance from Magic tests

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] helpers.tcl]
source [file join $::project tests cases inductor_gds.tcl]

set ::cases [file join $::scratch resistance_[pid]]
file mkdir $::cases

# Runs the resistance command as the bench does; returns {exit-code output}
proc resistance {gds cell} {
    set status [catch {exec tclsh [file join $::project checks spiral_resistance.tcl] $gds $cell 2>@1} output]
    return [list $status $output]
}

test resistance-strip {a straight 10 um metal5 strip with its labels 200 um apart reads 20 squares of 0.029 ohm} -body {
    lassign [resistance [inductor_gds::strip [file join $::cases strip.gds]] strip] status output
    # Count by hand 200 um between the labels over 10 um of width, 20 squares
    set hand [expr {200.0 / 10.0 * 0.029}]
    set ohms [figure $output r_magic_ohm]
    puts [format "resistance: strip reads %s ohm from Magic against %.6f by hand" $ohms $hand]
    list $status [expr {abs($ohms / $hand - 1) < 1e-3}] [regexp {strip: p at \(0.0, 0.0\) um, n at \(200.0, 0.0\) um, without 45-degree edges} $output]
} -result {0 1 1}

test resistance-slanted {a coil with a 45-degree stretch fails, naming Magic's misread of the calibration bend} -body {
    lassign [resistance [inductor_gds::bend [file join $::cases bend.gds]] bend] status output
    puts [lindex [regexp -inline -line {^resistance: .*$} $output] 0]
    list $status [figure $output r_magic_ohm] [regexp {misreads 45-degree metal \(\S+ ohm for 0.1640, [-+]\d+\.\d % on a calibration bend\), so no R is given for bend} $output]
} -result {1 none 1}

test resistance-missing {a missing GDS fails} -body {
    lassign [resistance [file join $::cases none.gds] strip] status output
    list $status [figure $output r_magic_ohm] [regexp {no layout file} $output]
} -result {1 none 1}

test resistance-no-end {a coil without its n label fails} -body {
    set path [inductor_gds::write [file join $::cases open.gds] strip \
        [list [inductor_gds::polygon 72 20 {-5 -5 205 -5 205 5 -5 5}] [inductor_gds::label 72 p 0 0]]]
    lassign [resistance $path strip] status output
    list $status [figure $output r_magic_ohm] [regexp {0 points carry the label n} $output]
} -result {1 none 1}

test resistance-wrong-cell {a cell that the GDS does not hold fails} -body {
    lassign [resistance [file join $::cases strip.gds] other] status output
    list $status [figure $output r_magic_ohm] [regexp {holds no cell other} $output]
} -result {1 none 1}

file delete -force $::cases
cleanupTests
