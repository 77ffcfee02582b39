# Path resistance check tests

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] helpers.tcl]
source [file join $::project checks path_resistance.tcl]

set paths_dir [file join $::scratch path_resistance]
file delete -force $paths_dir
file mkdir $paths_dir
set env(NUMTANK_PATHS) $paths_dir
puts "drawing the path resistance cases"
magic_run "source [file join $::project tests cases path_cases.tcl]"

set sheet [path::kit_resistances]

# Writes a paths file from its lines and returns its path
proc paths_file {name lines} {
    set file [file join $::paths_dir $name.paths]
    set handle [open $file w]
    puts $handle [join $lines \n]
    close $handle
    return $file
}

# Runs the check command; returns {exit-code output}
proc paths_run {cell file {gds ""}} {
    if {$gds eq ""} {
        set gds [file join $::paths_dir $cell.gds]
    }
    command_status tclsh [file join $::project checks path_resistance.tcl] $gds $cell $file
}

# Reads the ohms printed for one path
proc paths_ohms {output name} {
    if {[regexp -line "^path $name: (\\S+) ohm" $output - ohms]} {
        return $ohms
    }
    return none
}

set strip_lines {
    "path strip BUDGET" "window -1 -1 101 4" "from metal4 0 0 1 3" "to metal4 99 0 100 3" "layers metal4"
}

test path-strip-hand {a strip reads its squares between the terminals' centres, worked by hand} -body {
    lassign [paths_run strip [paths_file strip [string map {BUDGET 2} $strip_lines]]] status output
    set hand [expr {[dict get $sheet metal4] * 99.0 / 3.0}]
    list $status [format %.4f $hand] [expr {abs([paths_ohms $output strip] / $hand - 1) < 0.001}]
} -result {0 1.5510 1}

test path-budget-past {a strip of 1.551 ohm misses a budget of 1.550 ohm and fails the command} -body {
    lassign [paths_run strip [paths_file past [string map {BUDGET 1.550} $strip_lines]]] status output
    list $status [string match "*1.5510 ohm against a budget under 1.550 ohm, missed*" $output] \
        [string match "*paths over budget: 1*" $output]
} -result {1 1 1}

test path-budget-inside {a strip of 1.551 ohm meets a budget of 1.552 ohm} -body {
    lassign [paths_run strip [paths_file inside [string map {BUDGET 1.552} $strip_lines]]] status output
    list $status [string match "*1.5510 ohm against a budget under 1.552 ohm, met*" $output]
} -result {0 1}

test path-count-orders {one path over and one under are counted once, in either order} -body {
    set over [string map {BUDGET 1.0 "path strip" "path first"} $strip_lines]
    set under [string map {BUDGET 2.0 "path strip" "path second"} $strip_lines]
    lassign [paths_run strip [paths_file over_first [concat $over $under]]] first_status first
    lassign [paths_run strip [paths_file under_first [concat $under $over]]] second_status second
    list $first_status [regexp -all {missed} $first] $second_status [regexp -all {missed} $second]
} -result {1 1 1 1}

test path-via-hand {two strips joined by a via4 field read their squares and the cuts, worked by hand} -body {
    set file [paths_file via {
        "path via 5" "window -1 -1 101 4" "from metal4 0 0 1 3" "to metal5 99 0 100 3" "layers metal4 metal5" "step 0.25"
    }]
    lassign [paths_run via $file] status output
    set cuts [llength [dict get [layout::gds_read [file join $paths_dir via.gds] via] 71/44]]
    # Each strip runs from its terminal's centre to the middle of the 3 um overlap, 49.5 um of 3 um
    set hand [expr {[dict get $sheet metal4] * 49.5 / 3.0 + [dict get $sheet metal5] * 49.5 / 3.0 + [dict get $sheet via4] / $cuts}]
    list $status $cuts [expr {abs([paths_ohms $output via] / $hand - 1) < 0.03}]
} -result {0 2 1}

test path-stacked {two stacked metals joined along the strip read between their parallel sheets and metal 5 alone} -body {
    set file [paths_file stacked {
        "path stacked 5" "window -1 -1 101 4" "from metal5 0 0 1 3" "to metal5 99 0 100 3" "layers metal4 metal5"
    }]
    lassign [paths_run stacked $file] status output
    set ohms [paths_ohms $output stacked]
    set m4 [dict get $sheet metal4]
    set m5 [dict get $sheet metal5]
    set parallel [expr {$m4 * $m5 / ($m4 + $m5) * 99.0 / 3.0}]
    list $status [expr {$ohms > $parallel && $ohms < $parallel * 1.1}] [expr {$ohms < $m5 * 99.0 / 3.0}]
} -result {0 1 1}

test path-broken {a strip cut across fails with no path} -body {
    paths_run broken [paths_file broken [string map {BUDGET 2} $strip_lines]]
} -result {2 {path: no drawn path joins the from terminal to the to terminal on metal4}}

test path-mim-plate {via3 on a MIM's top plate does not join the bottom plate to metal 4} -body {
    set file [paths_file mim {
        "path mim 5" "window -1 -1 11 11" "from metal3 -0.14 -0.14 10.14 10.14" "to metal4 0 0 10 10" "layers metal3 metal4"
    }]
    paths_run mim $file
} -result {2 {path: no drawn path joins the from terminal to the to terminal on metal3, metal4}}

test path-empty-terminal {a terminal box with no metal under it fails} -body {
    paths_run strip [paths_file empty {
        "path strip 2" "window -1 -1 101 4" "from metal4 0 5 1 6" "to metal4 99 0 100 3" "layers metal4"
    }]
} -result {2 {path: no metal4 under the from terminal 0 5 1 6}}

test path-missing-gds {a missing layout fails} -body {
    lassign [paths_run strip [paths_file missing [string map {BUDGET 2} $strip_lines]] [file join $paths_dir none.gds]] status output
    list $status [string match "path: no layout file *none.gds" $output]
} -result {2 1}

test path-missing-file {a missing paths file fails} -body {
    lassign [paths_run strip [file join $paths_dir none.paths]] status output
    list $status [string match "path: cannot read *none.paths" $output]
} -result {2 1}

test path-garbled-line {an unknown line in a paths file fails with its line number} -body {
    lassign [paths_run strip [paths_file garbled [concat [string map {BUDGET 2} $strip_lines] [list "length 3"]]]] status output
    list $status [string match "path: *garbled.paths line 6: cannot read 'length 3'" $output]
} -result {2 1}

test path-garbled-number {a terminal coordinate that is not a number fails} -body {
    paths_run strip [paths_file number {
        "path strip 2" "window -1 -1 101 4" "from metal4 0 0 one 3" "to metal4 99 0 100 3" "layers metal4"
    }]
} -result {2 {path: 'one' in the spec is not a number}}

test path-unknown-layer {a layer that is not a metal fails} -body {
    paths_run strip [paths_file layer {
        "path strip 2" "window -1 -1 101 4" "from metal4 0 0 1 3" "to metal4 99 0 100 3" "layers metal4 poly"
    }]
} -result {2 {path: 'poly' is not one of metal1 metal2 metal3 metal4 metal5}}

test path-no-budget {a path line without its budget fails} -body {
    lassign [paths_run strip [paths_file nobudget [lreplace $strip_lines 0 0 "path strip"]]] status output
    list $status [string match "path: *line 1: a path line is 'path NAME BUDGET_OHM'" $output]
} -result {2 1}

# Built cells, as make writes them
foreach unit {1 2 3 4} {
    test path-switch-unit-$unit "switch unit $unit's plate paths are under a tenth of R_on at ff" -body {
        set cell switch_unit_$unit
        lassign [paths_run $cell [file join $::project build paths $cell.paths] [file join $::project build gds $cell.gds]] status output
        puts $output
        list $status [regexp -all {, met \(} $output]
    } -result {0 2}
}

test path-vco-core {each tank bus from a pair's drains to its coil pad is under 0.3 ohm} -body {
    lassign [paths_run vco_core [file join $::project build paths vco_core.paths] [file join $::project build gds vco_core.gds]] status output
    puts $output
    list $status [regexp -all {, met \(} $output]
} -result {0 4}

cleanupTests
