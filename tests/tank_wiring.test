# Tank wiring check tests

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] helpers.tcl]
source [file join $::project checks tank_wiring.tcl]

set wiring_cases [file join $::project tests cases tank_wiring]

# Runs the check command; returns {exit-code output}
proc wiring_run {args} {
    command_status tclsh [file join $::project checks tank_wiring.tcl] {*}$args
}

proc wiring_case {name} {
    return [file join $::wiring_cases $name.spice]
}

# By hand: between 10 - 4 = 6 fF, outp 100 + 20 - 60 - 20 = 40 fF, outn 120 - 80 = 40 fF,
# across 6 + (40 + 40) / 4 = 26 fF
test wiring-hand {the core less two cells reads 26 fF across the tank, worked by hand} -body {
    set result [wiring::across [wiring_case core] [list [wiring_case cell_a] [wiring_case cell_b]]]
    lmap key {between outp outn across} {format %.2f [dict get $result $key]}
} -result {6.00 40.00 40.00 26.00}

test wiring-order {the cells give the same figure in either order} -body {
    set first [wiring::across [wiring_case core] [list [wiring_case cell_a] [wiring_case cell_b]]]
    set second [wiring::across [wiring_case core] [list [wiring_case cell_b] [wiring_case cell_a]]]
    expr {abs([dict get $first across] - [dict get $second across]) < 1e-9}
} -result 1

test wiring-budget-past {26 fF misses a budget of 25.99 fF and fails the command} -body {
    lassign [wiring_run 25.99 [wiring_case core] [wiring_case cell_a] [wiring_case cell_b]] status output
    list $status [string match "*across the tank: 26.00 fF against a budget under 25.99 fF, missed*" $output]
} -result {1 1}

test wiring-budget-inside {26 fF meets a budget of 26.01 fF} -body {
    lassign [wiring_run 26.01 [wiring_case core] [wiring_case cell_a] [wiring_case cell_b]] status output
    list $status [string match "*across the tank: 26.00 fF against a budget under 26.01 fF, met*" $output]
} -result {0 1}

test wiring-garbled {a capacitor value that is not a number fails} -body {
    lassign [wiring_run 150 [wiring_case core] [wiring_case garbled]] status output
    list $status [string match "wiring: capacitor value 'ten' is not a number in *garbled.spice" $output]
} -result {2 1}

test wiring-bare {a netlist without a capacitor fails} -body {
    lassign [wiring_run 150 [wiring_case core] [wiring_case bare]] status output
    list $status [string match "wiring: *bare.spice holds no capacitor" $output]
} -result {2 1}

test wiring-missing {a missing netlist fails} -body {
    lassign [wiring_run 150 [wiring_case core] [wiring_case none]] status output
    list $status [string match "wiring: cannot read *none.spice" $output]
} -result {2 1}

test wiring-no-cells {a core without cell netlists fails} -body {
    lindex [wiring_run 150 [wiring_case core]] 0
} -result 2

test wiring-vco-core {the core's own wiring across the tank is under 150 fF} -body {
    set magic [file join $::project build extracted magic]
    lassign [wiring_run 150 [file join $magic vco_core.spice] \
        {*}[lmap cell {bank varactor_bank core_pair_n core_pair_p} {file join $magic $cell.spice}]] status output
    puts $output
    list $status [string match "*, met" $output]
} -result {0 1}

cleanupTests
