# Layout check tests on the bank cells

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

# Build the switch units and the bank once
set bank_real [file join $::scratch bank_real]
file delete -force $bank_real
file mkdir $bank_real
set bank_units {switch_unit_1 switch_unit_2 switch_unit_3 switch_unit_4}
puts "building the switch units and the bank"
foreach cell [concat $bank_units bank] {
    magic_run "cd $bank_real\nsource [file join $::project cells $cell.tcl]"
}
set bank_gds [file join $bank_real build gds]

# Write the mutants of the first unit
source [file join $::project tests cases layout_bank_mutants.tcl]
puts "writing switch unit mutants"
set bank_mutants [write_switch_mutants $bank_gds [file join $bank_real mutants] switch_unit_1]

# Runs the check on one mutant; returns the exit code, both figures and the
# report lines that match a pattern
proc run_unit_mutant {name pattern} {
    lassign [layout_check -dir [file join $::bank_real mutants $name] switch_unit_1:rows] status output
    set lines [lmap line [split $output \n] {expr {[regexp $pattern $line] ? [string trim $line] : [continue]}}]
    return [list $status [figure $output missing_dummies] [figure $output ring_gaps] $lines]
}

test bank-bench {the bench command on the four units and the bank prints no fault and no centroid} -body {
    lassign [layout_check -dir $bank_gds {*}[lmap cell [concat $bank_units bank] {string cat $cell :rows}]] status output
    list $status [figure $output centroid_offset_nm] [figure $output missing_dummies] [figure $output ring_gaps] \
        [regexp -all -line {^switch_unit_\d: 28 transistors in 7 rows, row ends without a dummy 0, ring gaps 0$} $output] \
        [regexp -line {^bank: 112 transistors in 28 rows, row ends without a dummy 0, ring gaps 0$} $output]
} -result {0 none 0 0 4 1}

test unit-as-drawn {a switch unit has one switch row with both dummies, six single devices and four closed rings} -body {
    lassign [layout_check -dir $bank_gds switch_unit_1:rows] status output
    list $status [figure $output missing_dummies] [figure $output ring_gaps] \
        [regexp -all -line {22 nfet fingers, a dummy at both ends$} $output] \
        [regexp -all -line {1 [np]fet finger, a single device, no end dummy asked$} $output] \
        [regexp -all -line {^  p ring .* around \d rows?: tap 0 licon 0 li 0 met1 0$} $output] \
        [regexp -all -line {^  n ring .* around 2 rows: tap 0 licon 0 li 0 met1 0 well 0$} $output] \
        [regexp -line {not measured: 2 sky130_fd_pr__cap_mim_m3_1, 2 sky130_fd_pr__res_xhigh_po_0p35$} $output]
} -result {0 0 0 1 6 3 1 1}

test unit-dummy-gone {a switch unit without the left dummy of its switch row misses one dummy} -body {
    run_unit_mutant dummy_gone {transistors|fingers,}
} -result {0 1 0 {{switch_unit_1: 27 transistors in 7 rows, row ends without a dummy 1, ring gaps 0} {row (-8.885, 19.310) to (9.755, 39.310) um: 21 nfet fingers, no dummy at the left end}}}

test unit-ring-west {a switch ring without its west side is open in every ring layer} -body {
    run_unit_mutant ring_west {around 3 rows}
} -result {0 0 4 {{p ring (-12.395, 14.680) to (12.805, 43.940) um around 3 rows: tap 1 licon 1 li 1 met1 1}}}

test unit-psdm-slot {a 10 nm slot across the switch ring's P+ implant opens its tap} -body {
    run_unit_mutant psdm_slot {around 3 rows}
} -result {0 0 1 {{p ring (-12.805, 14.680) to (12.805, 43.940) um around 3 rows: tap 1 licon 0 li 0 met1 0}}}

test unit-nsdm-cut {the driver's N+ ring without implant over 1 um is open in tap and licon} -body {
    run_unit_mutant nsdm_cut {n ring}
} -result {0 0 2 {{n ring (-3.055, 1.830) to (3.055, 13.050) um around 2 rows: tap 1 licon 1 li 0 met1 0 well 0}}}

test unit-nwell-pulled {the driver's N-well 0.1 um inside its N+ ring leaves one piece outside} -body {
    run_unit_mutant nwell_pulled {n ring}
} -result {0 0 1 {{n ring (-3.055, 1.830) to (3.055, 13.050) um around 2 rows: tap 0 licon 0 li 0 met1 0 well 1}}}

test unit-driver-ring-gone {an inverter nfet whose P+ ring has no tap counts one gap a ring layer} -body {
    run_unit_mutant driver_ring_gone {in no p ring}
} -result {0 0 4 {{nfet row (4.825, 3.440) to (6.065, 7.440) um: in no p ring, 4 gaps}}}

test unit-missing {a missing switch unit layout fails with no figure} -body {
    lassign [layout_check -dir [file join $bank_real none] switch_unit_1:rows] status output
    list $status [figure $output missing_dummies] [figure $output ring_gaps] [regexp {no layout file} $output]
} -result {1 none none 1}

test unit-cut-short {a switch unit layout cut short fails with no figure} -body {
    set folder [file join $bank_real cut]
    file mkdir $folder
    set handle [open [file join $bank_gds switch_unit_1.gds] rb]
    set data [read $handle]
    close $handle
    set handle [open [file join $folder switch_unit_1.gds] wb]
    puts -nonewline $handle [string range $data 0 [expr {[string length $data] / 2}]]
    close $handle
    lassign [layout_check -dir $folder switch_unit_1:rows] status output
    list $status [figure $output missing_dummies] [figure $output ring_gaps]
} -result {1 none none}

test unit-garbled {a garbled switch unit layout fails with no figure} -body {
    set folder [file join $bank_real garbled]
    file mkdir $folder
    set handle [open [file join $folder switch_unit_1.gds] wb]
    puts -nonewline $handle [string repeat "not a layout " 40]
    close $handle
    lassign [layout_check -dir $folder switch_unit_1:rows] status output
    list $status [figure $output missing_dummies] [figure $output ring_gaps]
} -result {1 none none}

test unit-netlist-mismatch {a netlist with another transistor count than the unit fails} -body {
    set path [file join $bank_real one.spice]
    set handle [open $path w]
    puts $handle ".subckt switch_unit_1 outp outn sel vdd vss\nX1 a g b vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5\n.ends"
    close $handle
    lassign [layout_check -dir $bank_gds -netlist $path switch_unit_1:rows] status output
    list $status [figure $output ring_gaps] [regexp {28 transistors in its layout but 1} $output]
} -result {1 none 1}

test unit-bad-mode {a cell with a mode that is neither rings nor rows is refused} -body {
    lassign [layout_check -dir $bank_gds switch_unit_1:row] status output
    list $status [figure $output ring_gaps] [regexp {neither CELL:RINGS} $output]
} -result {1 none 1}

cleanupTests
