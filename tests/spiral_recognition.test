# Spiral recognition tests

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

set recognition_dir [file join $::scratch spiral_recognition]
file delete -force $recognition_dir
file mkdir $recognition_dir
set env(NUMTANK_RECOGNITION) $recognition_dir
set recognition_cases [file join $::project tests cases spiral_recognition]
puts "drawing the spiral recognition cases"
foreach name {width_off turns_off style_off radius_in radius_past unlabelled} {
    set env(NUMTANK_RECOGNITION_CASE) $name
    magic_run "source [file join $recognition_cases cases.tcl]"
}

# Runs the check; returns {exit-code output}
proc recognition_run {gds cell schematic} {
    command_status tclsh [file join $::project checks spiral_recognition.tcl] $gds $cell $schematic
}

proc recognition_case {name {schematic {}}} {
    if {$schematic eq ""} {
        set schematic [file join $::project cells spiral_ref.spice]
    }
    return [recognition_run [file join $::recognition_dir $name.gds] spiral_ref $schematic]
}

# Every coil of the sweep, as make builds it
source [file join $::project cells spiral_sweep.tcl]
foreach {cell geometry} $spiral_sweep {
    test recognition-$cell "$cell is recognised and matches its schematic" -body {
        lassign [recognition_run [file join $::project build gds $cell.gds] $cell [file join $::project cells $cell.spice]] status output
        puts $output
        list $status [string match "*differences: 0" $output]
    } -result {0 1}
}

test recognition-width-off {a coil drawn 14 um wide against a 15 um schematic differs in width} -body {
    lassign [recognition_case width_off] status output
    list $status [string match "*differs from its schematic in width: drawn 14.000 um, schematic 15 um*" $output]
} -result {1 1}

test recognition-turns-off {a coil of 2.5 turns against a 3.5-turn schematic differs in turns} -body {
    lassign [recognition_case turns_off] status output
    list $status [string match "*differs from its schematic in turns: drawn 2.5, schematic 3.5*" $output]
} -result {1 1}

test recognition-style-off {a symmetric coil against a plain schematic differs in style} -body {
    lassign [recognition_case style_off] status output
    list $status [string match "*differs from its schematic in style: drawn symmetric, schematic plain*" $output]
} -result {1 1}

test recognition-radius-inside {a radius 0.01 um over the schematic's is inside the 0.011 um tolerance} -body {
    lindex [recognition_case radius_in] 0
} -result 0

test recognition-radius-past {a radius 0.015 um over the schematic's is past the tolerance} -body {
    lassign [recognition_case radius_past] status output
    list $status [string match "*differs from its schematic in radius: drawn 150.015 um, schematic 150 um*" $output]
} -result {1 1}

test recognition-unlabelled {a coil without its labels is not recognised} -body {
    recognition_case unlabelled
} -result {2 {recognition: no label p on metal5}}

test recognition-no-instance {a schematic without a spiral_coil instance fails} -body {
    lassign [recognition_case width_off [file join $recognition_cases no_coil.spice]] status output
    list $status [string match "recognition: spiral_ref in * holds no spiral_coil instance" $output]
} -result {2 1}

test recognition-garbled {a schematic parameter that is not a number fails} -body {
    recognition_case width_off [file join $recognition_cases garbled.spice]
} -result {2 {recognition: cannot read parameter 'radius=wide' of spiral_ref's spiral_coil}}

test recognition-missing-gds {a missing layout fails} -body {
    lassign [recognition_run [file join $recognition_dir none.gds] spiral_ref [file join $::project cells spiral_ref.spice]] status output
    list $status [string match "layout: no layout file *none.gds" $output]
} -result {2 1}

cleanupTests
