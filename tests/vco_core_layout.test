# Core layout tests

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] helpers.tcl]
source [file join $::project checks layout gds_read.tcl]
source [file join $::project checks layout polygon_rects.tcl]
source [file join $::project tests cases core_tank.tcl]

set core_ports {vdd vss outp outn vctrl band3 band2 band1 band0 ibias}

# Reads a core GDS through Magic and returns its outline in um, its port
# labels as {layer x y} by name, and its metal 4, via4 and metal 5 in nm
proc core_read {path} {
    set folder [file join $::scratch core_[pid]_[clock clicks]]
    file mkdir $folder
    set ::env(CORE_GDS) $path
    set ::env(CORE_OUT) $folder
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    catch {exec magic -dnull -noconsole -rcfile $rc [file join $::project tests cases core_read.tcl] </dev/null 2>@1} output
    if {[regexp -line {^CORE missing (.*)$} $output - what]} {
        error "core: missing $what"
    }
    if {![regexp -line {^OUTLINE (.*)$} $output - outline] || ![regexp -line {^TANK (.*)$} $output - tank]} {
        error "core: Magic gave no outline or tank layers: [string range $output end-500 end]"
    }
    set labels [dict create]
    foreach {- port rest} [regexp -all -inline -line {^LABEL (\S+) (.*)$} $output] {
        dict set labels $port $rest
    }
    set shapes [layout::gds_read $tank core_tank]
    file delete -force $folder
    return [dict create outline $outline labels $labels shapes $shapes]
}

# Draws each command in a fresh cell inside one Magic run and returns
# {ok|refused message painted-layers drc-errors} for each
proc core_cases {commands} {
    set path [file join $::scratch core_cases_[pid].tcl]
    set handle [open $path w]
    puts $handle $commands
    close $handle
    set ::env(CORE_CASES) $path
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    catch {exec magic -dnull -noconsole -rcfile $rc [file join $::project tests cases core_cases.tcl] </dev/null 2>@1} output
    file delete $path
    set results {}
    foreach {- index result} [regexp -all -inline -line {^CASE (\d+) (.*)$} $output] {
        lappend results $result
    }
    if {[llength $results] != [llength $commands]} {
        error "core: [llength $results] results for [llength $commands] cases: [string range $output end-500 end]"
    }
    return $results
}

# Sums a refusal to {state matches one-numtank-line painted}
proc core_refusal {result pattern} {
    lassign $result state message painted
    return [list $state [regexp -- $pattern $message] \
        [expr {[string match "numtank: *" $message] && [string first "\n" $message] < 0}] $painted]
}

# Read the built core once, and let every test that needs it fail when it cannot be read
puts "vco_core layout: reading build/gds/vco_core.gds"
if {[catch {core_read [file join $::project build gds vco_core.gds]} core]} {
    puts "vco_core layout: $core"
    set core [dict create outline {} labels {} shapes {}]
}
lassign [dict get $core outline] core_x0 core_y0 core_x1 core_y1
puts "vco_core layout: outline [dict get $core outline] um"

test core-ports-labelled {every port is labelled on metal in the top cell} -body {
    lmap port $core_ports {
        set label [expr {[dict exists $core labels $port] ? [dict get $core labels $port] : "none"}]
        list $port [lindex $label 0]
    }
} -result {{vdd metal5} {vss metal4} {outp metal5} {outn metal5} {vctrl metal3} {band3 metal4} {band2 metal4} {band1 metal4} {band0 metal4} {ibias metal3}}

test core-edge-pins {the supply, control, band and bias pins sit within 1 um of the bottom edge} -body {
    set far {}
    foreach port {vdd vss vctrl band3 band2 band1 band0 ibias} {
        set y [lindex [dict get $core labels $port] 2]
        puts "vco_core layout: $port at y = $y um"
        if {$y - $core_y0 > 1.0} { lappend far $port }
    }
    set far
} -result {}

test core-coil-pads {outp and outn label the coil pads at the top, mirrored about the axis} -body {
    lassign [dict get $core labels outp] p_layer px py
    lassign [dict get $core labels outn] n_layer nx ny
    puts "vco_core layout: outp pad at $px $py um, outn pad at $nx $ny um"
    list $p_layer $n_layer [expr {$px < 0}] [expr {abs($px + $nx) < 0.001}] [expr {$core_y1 - $py < 0.1}] [expr {$py == $ny}]
} -result {metal5 metal5 1 1 1 1}

# Walk each tank bus from its pad through every cell on metal 4, via4 and metal 5
foreach port {outp outn} {
    set bus($port) {}
    if {[catch {
        lassign [dict get $core labels $port] layer x y
        set bus($port) [core::component [dict get $core shapes] [expr {round($x * 1000)}] [expr {round(($y - 0.1) * 1000)}]]
    } problem]} {
        puts "vco_core layout: no $port bus, $problem"
    }
    puts "vco_core layout: $port bus holds [llength $bus($port)] shapes"
}

test core-bus-mirror {the outn bus is the outp bus mirrored about the axis, shape for shape} -body {
    core::mirror_misses $bus(outp) $bus(outn)
} -result 0

test core-bus-reach {each bus runs from its pad at the top to the NMOS pair near the bottom} -body {
    lmap port {outp outn} {
        set low [tcl::mathfunc::min {*}[lmap item $bus($port) {lindex $item 2}]]
        set high [tcl::mathfunc::max {*}[lmap item $bus($port) {lindex $item 4}]]
        puts "vco_core layout: $port bus from y = [expr {$low / 1000.0}] to [expr {$high / 1000.0}] um"
        list [expr {$low / 1000.0 < $core_y0 + 0.1 * ($core_y1 - $core_y0)}] [expr {abs($high / 1000.0 - $core_y1) < 0.01}]
    }
} -result {{1 1} {1 1}}

test core-buses-apart {the two buses share no shape} -body {
    set shared 0
    set outn_shapes [dict create]
    foreach item $bus(outn) { dict set outn_shapes $item 1 }
    foreach item $bus(outp) {
        if {[dict exists $outn_shapes $item]} { incr shared }
    }
    set shared
} -result 0

puts "vco_core layout: the mirror comparison on planted differences"

test core-mirror-shifted {one shape moved by 5 nm is found, in either order} -body {
    set moved [lreplace $bus(outn) 0 0 [lreplace [lindex $bus(outn) 0] 1 1 [expr {[lindex $bus(outn) 0 1] + 5}]]]
    list [core::mirror_misses $bus(outp) $moved] [core::mirror_misses $moved $bus(outp)]
} -result {2 2}

test core-mirror-missing {one shape left out is found, in either order} -body {
    set fewer [lrange $bus(outn) 1 end]
    list [core::mirror_misses $bus(outp) $fewer] [core::mirror_misses $fewer $bus(outp)]
} -result {1 1}

test core-component-no-metal {a point with no metal 5 under it fails} -body {
    core::component [dict get $core shapes] 0 -5000000
} -returnCodes error -match glob -result {core: no metal 5 under *}

test core-component-no-layer {tank layers without via4 fail} -body {
    core::component [dict remove [dict get $core shapes] 71/44] 0 0
} -returnCodes error -result {core: the tank layers hold no 71/44 shape}

test core-read-missing {a missing layout fails} -body {
    core_read [file join $::scratch no_such_core.gds]
} -returnCodes error -match glob -result {core: missing *no_such_core.gds}

test core-read-garbled {a garbled layout fails} -setup {
    set garbled [file join $::scratch core_garbled.gds]
    set handle [open $garbled wb]
    puts -nonewline $handle [string repeat "\x00\x06\x02\x00not a layout" 40]
    close $handle
} -body {
    core_read $garbled
} -cleanup {
    file delete $garbled
} -returnCodes error -match glob -result {core: missing vco_core in *}

puts "vco_core layout: drawing via tower and stacked bus cases"
set cases {
    {numtank::via_tower metal1 metal5 0 0 0 0}
    {numtank::via_tower metal2 metal4 0 0 4.5 19}
    {numtank::via_tower metal6 metal4 0 0 1 1}
    {numtank::via_tower metal3 metal2 0 0 1 1}
    {numtank::via_tower metal3 metal3 0 0 1 1}
    {numtank::via_tower metal1 metal2 0 zero 1 1}
    {numtank::via_tower metal1 metal2 1 0 0.995 1}
    {numtank::via_tower metal1 metal2 0 0 1}
    {numtank::stacked_bus 0 0 1.6 2.5}
    {numtank::stacked_bus 0 0 1.595 2.6}
    {numtank::stacked_bus 0 0 2.6 1.595}
    {numtank::stacked_bus 0 0 1.6 2.495}
    {numtank::stacked_bus 0 0 wide 10}
    {numtank::stacked_bus 0 0 10 10 {{0.12 0.12 1.3 1.3}}}
    {numtank::stacked_bus 0 0 10 10 {{0.12 0.12 1.295 1.3}}}
    {numtank::stacked_bus 0 0 10 10 {{0.115 0.12 1.3 1.3}}}
    {numtank::stacked_bus 0 0 10 10 {{0.12 0.12 9.885 9.88}}}
    {numtank::stacked_bus 0 0 10 10 {{1 1 2}}}
    {numtank::stacked_bus 0 0 10 10 {{1 1 two 3}}}
    {numtank::stacked_bus 0 0 10 10 {}}
}
set results [core_cases $cases]
foreach command $cases result $results {
    puts "vco_core layout: $command -> [lrange $result 0 1]"
}

test tower-clean {a tower from metal 1 to metal 5 on a point stands alone clean} -body {
    lassign [lindex $results 0] state message painted errors
    list $state $errors
} -result {ok 0}

test tower-field-clean {a tower of via fields from metal 2 to metal 4 is clean} -body {
    lassign [lindex $results 1] state message painted errors
    list $state $errors
} -result {ok 0}

test tower-unknown-metal {an unknown metal is refused} -body {
    core_refusal [lindex $results 2] {unknown tower metal 'metal6'}
} -result {refused 1 1 0}

test tower-downward {a tower from metal 3 down to metal 2 is refused} -body {
    core_refusal [lindex $results 3] {from metal3 to metal2 does not go up}
} -result {refused 1 1 0}

test tower-same-metal {a tower from a metal to itself is refused} -body {
    core_refusal [lindex $results 4] {from metal3 to metal3 does not go up}
} -result {refused 1 1 0}

test tower-not-number {a corner that is not a number is refused} -body {
    core_refusal [lindex $results 5] {via tower y0 'zero' is not a number}
} -result {refused 1 1 0}

test tower-inside-out {a box whose right edge lies 5 nm left of its left edge is refused} -body {
    core_refusal [lindex $results 6] {is turned inside out}
} -result {refused 1 1 0}

test tower-missing-input {a tower call without its last corner fails and paints nothing} -body {
    lassign [lindex $results 7] state message painted
    list $state $painted
} -result {refused 0}

test bus-least {a bus of the least metal 5 width and area is clean} -body {
    lassign [lindex $results 8] state message painted errors
    list $state $errors
} -result {ok 0}

test bus-narrow-x {a bus 5 nm under the metal 5 width across is refused} -body {
    core_refusal [lindex $results 9] {under the 1.600 um metal5 width}
} -result {refused 1 1 0}

test bus-narrow-y {a bus 5 nm under the metal 5 width along is refused} -body {
    core_refusal [lindex $results 10] {under the 1.600 um metal5 width}
} -result {refused 1 1 0}

test bus-small {a bus just under the metal 5 area is refused} -body {
    core_refusal [lindex $results 11] {under the 4 um2 metal5 area}
} -result {refused 1 1 0}

test bus-not-number {a corner that is not a number is refused} -body {
    core_refusal [lindex $results 12] {bus x1 'wide' is not a number}
} -result {refused 1 1 0}

test bus-field-least {a via4 field of the least width at the least margin is clean} -body {
    lassign [lindex $results 13] state message painted errors
    list $state $errors
} -result {ok 0}

test bus-field-narrow {a via4 field 5 nm under the least via4 is refused} -body {
    core_refusal [lindex $results 14] {under the 1.180 um least via4}
} -result {refused 1 1 0}

test bus-field-edge {a via4 field 5 nm nearer the edge than the metal 5 margin is refused} -body {
    core_refusal [lindex $results 15] {comes within 0.120 um of the bus edge}
} -result {refused 1 1 0}

test bus-field-far-edge {a via4 field 5 nm past the far margin is refused} -body {
    core_refusal [lindex $results 16] {comes within 0.120 um of the bus edge}
} -result {refused 1 1 0}

test bus-field-short {a via4 field of three numbers is refused} -body {
    core_refusal [lindex $results 17] {is not four numbers}
} -result {refused 1 1 0}

test bus-field-garbled {a via4 field with a word in it is refused} -body {
    core_refusal [lindex $results 18] {is not four numbers}
} -result {refused 1 1 0}

test bus-no-field {an empty field list paints the metals without via4, clean} -body {
    lassign [lindex $results 19] state message painted errors
    list $state $painted $errors
} -result {ok 2 0}

cleanupTests
