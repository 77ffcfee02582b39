# Layout check tests

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

# Build every case once
set cases [file join $::scratch cases]
file delete -force $cases
file mkdir $cases
set env(NUMTANK_CASES) $cases
puts "drawing layout cases"
magic_run "source [file join $::project tests cases layout_cases.tcl]"

proc run_case {args} {
    return [layout_check -dir $::cases {*}$args]
}

test centroid-exact {an exact ABBA row has no centroid offset} -body {
    lassign [run_case abba:p] status output
    list $status [figure $output centroid_offset_nm] [figure $output missing_dummies] [figure $output ring_gaps]
} -result {0 0.0 0 0}

test centroid-moved {one A finger moved by one 1 um pitch: A centroid moves 500 nm} -body {
    lassign [run_case moved:p] status output
    list $status [figure $output centroid_offset_nm]
} -result {0 500.0}

test centroid-nudged {one of two A fingers moved 15 nm: 7.5 nm, just past the 5 nm limit} -body {
    lassign [run_case nudged:p] status output
    list $status [figure $output centroid_offset_nm]
} -result {0 7.5}

test worst-first {two pairs, worse one last: the worst offset is printed} -body {
    lassign [run_case abba:p moved:p] status output
    list $status [figure $output centroid_offset_nm]
} -result {0 500.0}

test worst-last {two pairs, worse one first: the worst offset is printed} -body {
    lassign [run_case moved:p abba:p] status output
    list $status [figure $output centroid_offset_nm]
} -result {0 500.0}

test dummy-one-end {no dummy at the right end counts one} -body {
    lassign [run_case right_bare:p] status output
    list $status [figure $output missing_dummies]
} -result {0 1}

test dummy-both-ends {no dummy at either end counts two} -body {
    lassign [run_case bare:p] status output
    list $status [figure $output missing_dummies]
} -result {0 2}

test dummy-on-drain {an end finger with its gate on a drain is no dummy} -body {
    lassign [run_case drain_tied:p] status output
    list $status [figure $output missing_dummies] [figure $output centroid_offset_nm]
} -result {0 1 0.0}

test ring-met1-gap {one slot in the ring's metal 1 is one gap} -body {
    lassign [run_case ring_met1_gap:p] status output
    list $status [figure $output ring_gaps]
} -result {0 1}

test ring-licon-gap {a 0.6 um break in the ring's contact row is one gap} -body {
    lassign [run_case ring_licon_gap:p] status output
    list $status [figure $output ring_gaps]
} -result {0 1}

test ring-side {a ring side missing in every layer is one gap a layer} -body {
    lassign [run_case ring_side:p] status output
    list $status [figure $output ring_gaps]
} -result {0 4}

test ring-missing {an N+ ring asked for but not drawn counts its four layers} -body {
    lassign [run_case abba:n,p] status output
    list $status [figure $output ring_gaps]
} -result {0 4}

test three-devices {a third gate net is refused, with no figure} -body {
    lassign [run_case three_devices:p] status output
    list $status [figure $output centroid_offset_nm] [regexp {form 3 devices} $output]
} -result {1 none 1}

test missing-file {a missing layout fails with no figure} -body {
    lassign [run_case nothere:p] status output
    list $status [figure $output centroid_offset_nm] [regexp {no layout file} $output]
} -result {1 none 1}

test garbled-file {a garbled layout fails with no figure} -body {
    set path [file join $::cases garbled.gds]
    set handle [open $path wb]
    puts -nonewline $handle [string repeat "not a layout " 40]
    close $handle
    lassign [run_case garbled:p] status output
    list $status [figure $output centroid_offset_nm]
} -result {1 none}

test cut-file {a layout cut short fails with no figure} -body {
    set handle [open [file join $::cases abba.gds] rb]
    set data [read $handle]
    close $handle
    set handle [open [file join $::cases cut.gds] wb]
    puts -nonewline $handle [string range $data 0 [expr {[string length $data] / 2}]]
    close $handle
    lassign [run_case cut:p] status output
    list $status [figure $output centroid_offset_nm]
} -result {1 none}

test netlist-mismatch {a netlist with another transistor count fails} -body {
    set path [file join $::cases abba.spice]
    set handle [open $path w]
    puts $handle ".subckt abba a b c d\nX1 a b c d sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5\n.ends"
    close $handle
    lassign [run_case -netlist $path abba:p] status output
    list $status [regexp {6 transistors in its layout but 1} $output]
} -result {1 1}

test bad-argument {a cell without its rings is refused} -body {
    lassign [run_case abba] status output
    list $status [figure $output ring_gaps]
} -result {1 none}

cleanupTests
