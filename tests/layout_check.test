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

test cross-exact {an exact row cross-coupled by label has no fault} -body {
    lassign [run_case cross:p] status output
    list $status [figure $output centroid_offset_nm] [figure $output missing_dummies] [figure $output ring_gaps]
} -result {0 0.0 0 0}

test shrunk-finger {an A finger 0.5 um narrower stays in its row and moves the A centroid by 3 sqrt(5) / 28 um} -body {
    lassign [run_case shrunk:p] status output
    list $status [figure $output centroid_offset_nm] [figure $output missing_dummies]
} -result {0 239.6 0}

test shrunk-finger-5nm {an A finger 5 nm narrower stays in its row, 2.3 nm} -body {
    lassign [run_case shrunk_5nm:p] status output
    list $status [figure $output centroid_offset_nm] [figure $output missing_dummies]
} -result {0 2.3 0}

test dummy-gate-gone {a deleted dummy gate shorts the source to drain A and leaves its row end bare} -body {
    lassign [run_case dummy_gone:p] status output
    list $status [regexp {5 fingers} $output] [figure $output centroid_offset_nm] [figure $output missing_dummies]
} -result {0 1 0.0 1}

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

test psdm-cut {a P+ ring without implant over 1 um of one side is open in tap and licon} -body {
    lassign [run_case psdm_cut:p] status output
    list $status [figure $output ring_gaps] [regexp {p ring: tap 1 licon 1 li 0 met1 0} $output]
} -result {0 2 1}

test psdm-slot {a 10 nm slot across a P+ ring's implant opens its tap} -body {
    lassign [run_case psdm_slot:p] status output
    list $status [figure $output ring_gaps] [regexp {p ring: tap 1 licon 0} $output]
} -result {0 1 1}

test psdm-notch {an implant notch over the outer half of one side leaves the ring closed} -body {
    lassign [run_case psdm_notch:p] status output
    list $status [figure $output ring_gaps]
} -result {0 0}

test psdm-corners {a P+ implant kept only at the ring's corners leaves four tap pieces} -body {
    lassign [run_case psdm_corners:p] status output
    list $status [figure $output ring_gaps] [regexp {p ring: tap 4 licon 4 li 0 met1 0} $output]
} -result {0 8 1}

test ptap-in-well {an N-well across a P+ ring side opens its tap} -body {
    lassign [run_case ptap_in_well:p] status output
    list $status [figure $output ring_gaps] [regexp {p ring: tap 1 licon 1} $output]
} -result {0 2 1}

test n-ring-exact {an N+ ring in its N-well around a PMOS row is closed} -body {
    lassign [run_case n_ring:n] status output
    list $status [figure $output ring_gaps] [regexp {n ring: tap 0 licon 0 li 0 met1 0 well 0} $output]
} -result {0 0 1}

test nsdm-cut {an N+ ring without implant over 1 um of one side is open in tap and licon} -body {
    lassign [run_case nsdm_cut:n] status output
    list $status [figure $output ring_gaps] [regexp {n ring: tap 1 licon 1 li 0 met1 0 well 0} $output]
} -result {0 2 1}

test nwell-slot {an N-well slot across the N+ ring opens its tap and leaves one piece outside the well} -body {
    lassign [run_case nwell_slot:n] status output
    list $status [figure $output ring_gaps] [regexp {n ring: tap 1 licon 1 li 0 met1 0 well 1} $output]
} -result {0 3 1}

test nwell-flush {an N-well that ends at the N+ ring's outer edge holds the ring} -body {
    lassign [run_case nwell_flush:n] status output
    list $status [figure $output ring_gaps]
} -result {0 0}

test nwell-pulled {an N-well 5 nm inside the N+ ring's outer edge leaves one piece outside} -body {
    lassign [run_case nwell_pulled:n] status output
    list $status [figure $output ring_gaps] [regexp {n ring: tap 0 licon 0 li 0 met1 0 well 1} $output]
} -result {0 1 1}

test ring-path {a ring side drawn as paths is refused, with no figure} -body {
    lassign [run_case ring_path:p] status output
    list $status [figure $output ring_gaps] [regexp {holds a PATH element} $output]
} -result {1 none 1}

test ring-node {a NODE element is refused, with no figure} -body {
    lassign [run_case ring_node:p] status output
    list $status [figure $output ring_gaps] [regexp {holds a NODE element} $output]
} -result {1 none 1}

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

test rows-exact {the exact row read as rows has no fault and prints no centroid} -body {
    lassign [run_case abba:rows] status output
    list $status [figure $output centroid_offset_nm] [figure $output missing_dummies] [figure $output ring_gaps] \
        [regexp {6 nfet fingers, a dummy at both ends} $output]
} -result {0 none 0 0 1}

test rows-right-bare {a row read as rows with no dummy at the right end counts one} -body {
    lassign [run_case right_bare:rows] status output
    list $status [figure $output missing_dummies] [regexp {no dummy at the right end} $output]
} -result {0 1 1}

test rows-bare {a row read as rows with no dummy at either end counts two} -body {
    lassign [run_case bare:rows] status output
    list $status [figure $output missing_dummies]
} -result {0 2}

test rows-drain-tied {an end finger tied to a drain is no dummy in rows either} -body {
    lassign [run_case drain_tied:rows] status output
    list $status [figure $output missing_dummies]
} -result {0 1}

test rows-three-devices {rows ask for no pair, so a third gate net is no fault} -body {
    lassign [run_case three_devices:rows] status output
    list $status [figure $output centroid_offset_nm] [figure $output missing_dummies]
} -result {0 none 0}

test rows-ring-side {a ring side missing in every layer is one gap a layer in rows too} -body {
    lassign [run_case ring_side:rows] status output
    list $status [figure $output ring_gaps] [regexp {p ring .* around 1 row: tap 1 licon 1 li 1 met1 1} $output]
} -result {0 4 1}

test rows-psdm-slot {a 10 nm slot across a P+ ring's implant opens its tap in rows too} -body {
    lassign [run_case psdm_slot:rows] status output
    list $status [figure $output ring_gaps]
} -result {0 1}

test rows-n-ring {a PMOS row in its N+ ring and N-well is closed in rows, with no P+ ring asked} -body {
    lassign [run_case n_ring:rows] status output
    list $status [figure $output ring_gaps] [regexp {n ring .* around 1 row: tap 0 licon 0 li 0 met1 0 well 0} $output]
} -result {0 0 1}

test rows-nwell-pulled {an N-well 5 nm inside the N+ ring leaves one piece outside in rows too} -body {
    lassign [run_case nwell_pulled:rows] status output
    list $status [figure $output ring_gaps]
} -result {0 1}

test rows-n-ring-gone {a PMOS row whose N+ ring has no tap counts one gap a ring layer} -body {
    lassign [run_case n_ring_gone:rows] status output
    list $status [figure $output ring_gaps] [regexp {pfet row .* in no n ring, 4 gaps} $output]
} -result {0 4 1}

test mixed-pair-last {a rows cell before a pair: the centroid is the pair's} -body {
    lassign [run_case abba:rows moved:p] status output
    list $status [figure $output centroid_offset_nm] [figure $output missing_dummies]
} -result {0 500.0 0}

test mixed-pair-first {a pair before a rows cell: the centroid is the pair's} -body {
    lassign [run_case moved:p abba:rows] status output
    list $status [figure $output centroid_offset_nm] [figure $output missing_dummies]
} -result {0 500.0 0}

test mixed-sums {dummies and gaps add up over pair and rows cells} -body {
    lassign [run_case right_bare:p bare:rows ring_side:rows] status output
    list $status [figure $output missing_dummies] [figure $output ring_gaps]
} -result {0 3 4}

# Build the pair cells and their mutants
set real [file join $::scratch real]
file delete -force $real
file mkdir $real
puts "building the pair cells"
foreach cell {pair_n pair_p core_pair_n core_pair_p} {
    magic_run "cd $real\nsource [file join $::project cells $cell.tcl]"
}
source [file join $::project tests cases layout_mutants.tcl]
puts "writing their mutants"
set mutants [write_mutants [file join $real build gds] [file join $real mutants]]

proc run_mutant {name} {
    set cell [dict get $::mutants $name]
    set rings [expr {[string match *pair_p $cell] ? "n,p" : "p"}]
    lassign [layout_check -dir [file join $::real mutants $name] $cell:$rings] status output
    return [list $status [figure $output centroid_offset_nm] [figure $output missing_dummies] [figure $output ring_gaps] \
        [expr {[regexp {\(([^)]*)\)$} [lindex [split $output \n] 1] - detail] ? $detail : "none"}]]
}

test real-exact {the four pair cells as built have no fault} -body {
    lassign [layout_check -dir [file join $real build gds] pair_n:p pair_p:n,p core_pair_n:p core_pair_p:n,p] status output
    list $status [figure $output centroid_offset_nm] [figure $output missing_dummies] [figure $output ring_gaps]
} -result {0 0.0 0 0}

test real-psdm-north {pair_n without P+ implant over 2 um of its ring's north side} -body {
    run_mutant psdm_north
} -result {0 0.0 0 2 {p ring: tap 1 licon 1 li 0 met1 0}}

test real-psdm-outer {core_pair_p without P+ implant over 2 um of its outer ring} -body {
    run_mutant psdm_outer
} -result {0 0.0 0 2 {n ring: tap 0 licon 0 li 0 met1 0 well 0; p ring: tap 1 licon 1 li 0 met1 0}}

test real-psdm-south {pair_p without P+ implant over 2 um of its outer ring's south side} -body {
    run_mutant psdm_south
} -result {0 0.0 0 2 {n ring: tap 0 licon 0 li 0 met1 0 well 0; p ring: tap 1 licon 1 li 0 met1 0}}

test real-nsdm-south {core_pair_p without N+ implant over 2 um of its N+ ring's south side} -body {
    run_mutant nsdm_south
} -result {0 0.0 0 2 {n ring: tap 1 licon 1 li 0 met1 0 well 0; p ring: tap 0 licon 0 li 0 met1 0}}

test real-nwell-west {pair_p with an N-well slot under its N+ ring's west side} -body {
    run_mutant nwell_west
} -result {0 0.0 0 3 {n ring: tap 1 licon 1 li 0 met1 0 well 1; p ring: tap 0 licon 0 li 0 met1 0}}

test real-nwell-south {core_pair_p with an N-well slot under its N+ ring's south side} -body {
    run_mutant nwell_south
} -result {0 0.0 0 3 {n ring: tap 1 licon 1 li 0 met1 0 well 1; p ring: tap 0 licon 0 li 0 met1 0}}

test real-nwell-pulled {pair_p with its N-well 0.1 um inside the N+ ring on every side} -body {
    run_mutant nwell_pulled
} -result {0 0.0 0 1 {n ring: tap 0 licon 0 li 0 met1 0 well 1; p ring: tap 0 licon 0 li 0 met1 0}}

test real-psdm-corners {pair_n with P+ implant only within 1 um of its ring's corners} -body {
    run_mutant psdm_corners
} -result {0 0.0 0 8 {p ring: tap 4 licon 4 li 0 met1 0}}

test real-shrunk {pair_n with its first A finger 1 um narrower: the A centroid moves 54.8 nm in x and 58.8 nm in y} -body {
    run_mutant shrunk
} -result {0 80.4 0 0 {p ring: tap 0 licon 0 li 0 met1 0}}

test real-dummy-gone {pair_n without its right dummy's gate: one bare row end, devices unchanged} -body {
    run_mutant dummy_gone
} -result {0 0.0 1 0 {p ring: tap 0 licon 0 li 0 met1 0}}

cleanupTests
