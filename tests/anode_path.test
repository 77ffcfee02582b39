# Varactor anode path tests

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] helpers.tcl]
source [file join $::project benches splice_cell.tcl]
foreach name {corner_header spice_run study_procedures} {
    source [file join $::project sizing $name.tcl]
}

set anode_cases [file join $::project tests cases anode_path]
set splice_cases [file join $::project tests cases splice]
set anode_dir [file join $::scratch anode_path]
file delete -force $anode_dir
file mkdir $anode_dir

# Runs the anode path check on a case netlist
proc anode_run {netlist budget {ground vss}} {
    set path [expr {[file pathtype $netlist] eq "absolute" ? $netlist : [file join $::anode_cases $netlist]}]
    command_status tclsh [file join $::project checks anode_path.tcl] $path $budget $ground \
        [file join $::anode_dir work_[file rootname [file tail $netlist]]]
}

# Reads the values printed under one name
proc anode_values {output name} {
    lmap {all value} [regexp -all -inline -line "^$name = (\\S+)\$" $output] {set value}
}

# Reads a case file whole
proc case_text {name} {
    set handle [open [file join $::splice_cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

puts "checking the anode path measure"

test anode-hand {two junction pieces of 30 and 10 um2 read the loss of their area shares, worked by hand} -body {
    # Anode: 0.75 A leaves through R1 (4 ohm), 0.25 A through R2 and R1, so
    # 0.75 * 4 + 0.25 * (4 + 2 * 0.25) = 4.125 ohm. Cathode: 0.75 * 0.75 + 0.25 * 0.75 = 0.75 ohm.
    lassign [anode_run hand.spice 5] status output
    list $status [anode_values $output anode_ohm] [anode_values $output cathode_ohm] [anode_values $output worst_anode_ohm]
} -result {0 4.1250 0.7500 4.1250}

test anode-budget-past {a path of 4.125 ohm misses a budget of 4.12 ohm and fails the command} -body {
    lassign [anode_run hand.spice 4.12] status output
    list $status [string match "*anode path 4.1250 ohm against a budget under 4.12 ohm, missed" $output]
} -result {1 1}

test anode-budget-inside {a path of 4.125 ohm meets a budget of 4.13 ohm} -body {
    lassign [anode_run hand.spice 4.13] status output
    list $status [string match "*anode path 4.1250 ohm against a budget under 4.13 ohm, met" $output]
} -result {0 1}

test anode-worst-low-first {of two units of 2 and 5 ohm, the second is the worst, and half the path between them is 3.5 ohm} -body {
    lassign [anode_run pair_low_first.spice 4] status output
    list $status [lsort -real [anode_values $output anode_ohm]] [anode_values $output differential_ohm] [anode_values $output worst_anode_ohm]
} -result {1 {2.0000 5.0000} 3.5000 5.0000}

test anode-worst-high-first {of two units of 5 and 2 ohm, the first is the worst} -body {
    lassign [anode_run pair_high_first.spice 4] status output
    list $status [lsort -real [anode_values $output anode_ohm]] [anode_values $output differential_ohm] [anode_values $output worst_anode_ohm]
} -result {1 {2.0000 5.0000} 3.5000 5.0000}

test anode-capacitance-only {a capacitance-only extraction has no path to measure and fails, never reading 0 ohm} -body {
    lassign [anode_run capacitance_only.spice 1] status output
    list $status [string match "*holds no resistor, so it is no resistance extraction*" $output] [anode_values $output anode_ohm]
} -result {2 1 {}}

test anode-no-junction {a netlist without a junction fails} -body {
    lassign [anode_run no_junction.spice 1] status output
    list $status [string match "*holds no pw2nd junction*" $output]
} -result {2 1}

test anode-garbled {a resistor line cut short fails} -body {
    lassign [anode_run garbled.spice 1] status output
    list $status [string match "*R line without two nets and a value*" $output]
} -result {2 1}

test anode-missing {a netlist that is not there fails} -body {
    lassign [anode_run [file join $::anode_dir absent.spice] 1] status output
    list $status [string match "*cannot read*absent.spice*" $output]
} -result {2 1}

test anode-no-port {a ground port the cell does not have fails} -body {
    lassign [anode_run hand.spice 1 gnd] status output
    list $status [string match "*has no port gnd*" $output]
} -result {2 1}

test anode-elsewhere {a junction whose anode is not on the ground port fails} -body {
    lassign [anode_run anode_elsewhere.spice 1] status output
    list $status [string match "*anode well is not on vss*" $output]
} -result {2 1}

test anode-budget-garbled {a budget that is not a number fails} -body {
    lassign [anode_run hand.spice half] status output
    list $status [string match "*budget 'half' is not a positive number*" $output]
} -result {2 1}

puts "checking the cell splice"

test splice-case {the cell's devices and resistors go in under the instance's prefix, with the capacitance that couples them to the rest} -body {
    splice_cell::splice [case_text core.spice] [case_text schematic.spice] XU [case_text unit_rc.spice]
} -result {* splice case: flat netlist of top
.subckt top a b vss
X1 a b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
C2 b xu_k 2f
C3 a vss 3f
* XU, unit, from its own netlist
Xxu_0 a__xu_p xu_k sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Xxu_1 vss__xu_q xu_k__r sky130_fd_pr__diode_pw2nd_05v5 area=9 perim=12
Rxu_0 a a__xu_p 0.1
Rxu_1 vss vss__xu_q 50
Rxu_2 xu_k xu_k__r 2
Cxu_0 a__xu_p xu_k 1.5f
.ends top}

test splice-other-device {a cell netlist whose junction differs from the flat netlist's is refused} -body {
    set cell [string map {area=9 area=8} [case_text unit_rc.spice]]
    list [catch {splice_cell::splice [case_text core.spice] [case_text schematic.spice] XU $cell} message] $message
} -result {1 {numtank: the flat netlist's devices of XU (2) are not those of the cell's netlist (2)}}

test splice-no-instance {an instance the schematic does not hold is refused} -body {
    list [catch {splice_cell::splice [case_text core.spice] [case_text schematic.spice] XW [case_text unit_rc.spice]} message] $message
} -result {1 {numtank: the schematic top holds 0 instances named XW}}

test splice-other-cell {a cell netlist of another cell than the instance places is refused} -body {
    set cell [string map {".subckt unit" ".subckt other"} [case_text unit_rc.spice]]
    list [catch {splice_cell::splice [case_text core.spice] [case_text schematic.spice] XU $cell} message] $message
} -result {1 {numtank: XU places unit, the cell's netlist holds other}}

test splice-foreign-device {a flat device that joins the instance's nets to others is refused} -body {
    set core [string map {"X3 vss xu_k" "X3 b xu_k"} [case_text core.spice]]
    list [catch {splice_cell::splice $core [case_text schematic.spice] XU [case_text unit_rc.spice]} message] \
        [string match "*X3 joins XU's nets to others*" $message]
} -result {1 1}

test splice-garbled {a capacitor line cut short in the cell's netlist is refused} -body {
    set cell [string map {"C0 out__p k 1.5f" "C0 out__p"} [case_text unit_rc.spice]]
    list [catch {splice_cell::splice [case_text core.spice] [case_text schematic.spice] XU $cell} message] \
        [string match "*C line without two nets and a value*" $message]
} -result {1 1}

test splice-missing {a flat netlist that is not there fails the command} -body {
    lassign [command_status tclsh [file join $::project benches splice_cell.tcl] [file join $::anode_dir absent.spice] \
        [file join $::splice_cases schematic.spice] XU [file join $::splice_cases unit_rc.spice] [file join $::anode_dir out.spice]] status output
    list $status [string match "*cannot read*absent.spice*" $output]
} -result {1 1}

set merged [file join $::project build extracted vco_core_merged.spice]
set anode_netlist [file join $::project build extracted vco_core_anode.spice]

test splice-shorted-network {the anode netlist with its resistance network shorted gives the merged core's tank within 0.1 %} -body {
    # Second simulation of the splice: with every spliced resistor at 1 mohm,
    # the netlist must hold the same capacitance and loss as Magic's
    # capacitance-only netlist of the whole core
    set handle [open $anode_netlist]
    set text [read $handle]
    close $handle
    set shorted [file join $::anode_dir shorted.spice]
    set handle [open $shorted w]
    puts $handle [regsub -all -line {^(Rxv_\S+ \S+ \S+) \S+$} $text {\1 1e-3}]
    close $handle
    lassign [tank_admittance $::anode_dir merged $merged] c_merged r_merged
    lassign [tank_admittance $::anode_dir shorted $shorted] c_shorted r_shorted
    list [expr {abs($c_shorted / $c_merged - 1) < 0.001}] [expr {abs($r_shorted / $r_merged - 1) < 0.001}]
} -result {1 1}

puts "running the core with the varactors' anode paths"

# Runs one signoff bench at one corner on the anode netlist and returns
# signoff's verdict on each named row
proc anode_rows {bench corner rows} {
    set output [core_sim $::anode_netlist $bench $corner [file join $::anode_dir ${bench}_$corner]]
    puts [lindex [split $output \n] 0]
    row_verdicts $output $rows $corner "the anode netlist"
}

test anode-startup-ss {with the anode paths the core starts at ss and holds 0.6 V in time, sub-band 4 at vctrl_lo among the starts} -body {
    anode_rows startup ss {amplitude settling}
} -result {met met}

test anode-kvco-tt {with the anode paths Kvco at tt is 20 to 80 MHz/V in every sub-band} -body {
    anode_rows kvco tt kvco
} -result met

test anode-kvco-ff {with the anode paths Kvco at ff is 20 to 80 MHz/V in every sub-band} -body {
    anode_rows kvco ff kvco
} -result met

test anode-varactor-budget {each varactor's anode path in the bank, each unit its own resistance extraction, is under 0.5 ohm} -body {
    lassign [anode_run [file join $::project build extracted rc varactor_bank.spice] 0.5] status output
    puts [lindex [split $output \n] end]
    list $status [llength [anode_values $output anode_ohm]]
} -result {0 2}

# Read the unit's paths once for both of its tests
set unit_check [anode_run [file join $::project build extracted rc varactor_unit.spice] 0.5]

test anode-unit-budget {the varactor unit's anode path in Magic's resistance extraction is under 0.5 ohm} -body {
    lassign $::unit_check status output
    puts [lindex [split $output \n] end]
    list $status [llength [anode_values $output anode_ohm]]
} -result {0 1}

test anode-unit-hand {the varactor unit's anode path in Magic's network lies within 25 % of a hand count from its drawn sizes} -body {
    # Sizes of cells/varactor_unit.tcl and numtank::comb_rule: 62 stripes
    # of 1.5 by 48 um, 0.27 um from each P+ strip, 63 tap fingers of 0.29 um
    # met1 about 48.3 um long, and a 10 um strap of met1, met2 and met3 along
    # 137.3 um with vss labelled at its middle
    set sheet_well 4400.0
    set well [expr {$sheet_well * (1.5 / 6.0 + 0.27) / (2 * 48.0) / 62}]
    set fingers [expr {0.125 * 48.3 / 0.29 / 3.0 / 63}]
    set stack [expr {1.0 / (1 / 0.125 + 1 / 0.125 + 1 / 0.047)}]
    set strap [expr {$stack * (137.3 / 2.0) / 10.0 / 3.0 / 2.0 + $stack / acos(-1) * log(10.0 / 0.1)}]
    set hand [expr {$well + $fingers + $strap}]
    lassign $::unit_check status output
    set magic [lindex [anode_values $output worst_anode_ohm] 0]
    puts [format "varactor unit anode path: Magic %.4f ohm, hand %.4f ohm (p-well %.4f, fingers %.4f, strap %.4f)" \
        $magic $hand $well $fingers $strap]
    expr {$magic > 0.75 * $hand && $magic < 1.25 * $hand}
} -result 1

cleanupTests
