# Schematic rows judge tests

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

set rows_cases [file join $::project tests cases schematic_rows]

# Runs the judge on a case table; returns {exit-code output}
proc rows_run {table {pending pending} {limits limits.toml}} {
    set arguments [list [file join $::rows_cases $table] [file join $::rows_cases $limits] [file join $::rows_cases $pending] vco]
    command_status tclsh [file join $::project checks schematic_rows.tcl] {*}$arguments
}

test rows-met {every binding row met and a pending one open passes, and a missed stretch row does not count} -body {
    rows_run met.md
} -result {0 {schematic row amplitude: met
schematic row amplitude_mc: met
schematic row model_agreement: not measured [open: the Verilog-A model is not built yet]
schematic row band_low: missed (stretch), a stretch row
schematic rows: 4 judged, 0 failed}}

test rows-missed {a binding row just under its limit and not pending fails} -body {
    lassign [rows_run missed.md] status output
    list $status [string match "*schematic row amplitude: missed, FAILED*" $output] \
        [string match "*schematic rows: 4 judged, 1 failed" $output]
} -result {1 1 1}

test rows-missed-pending {a missed row that pending holds is printed with its reason} -body {
    lassign [rows_run missed.md pending_amplitude] status output
    list $status [string match "*schematic row amplitude: missed \\\[open: held open for this case\\\]*" $output]
} -result {0 1}

test rows-other-configuration {a pending row of another configuration does not hold the row} -body {
    lindex [rows_run missed.md pending] 0
} -result 1

test rows-missing-row {a binding row absent from the table fails} -body {
    lassign [rows_run short.md] status output
    list $status [string match "*schematic row amplitude_mc: not in the table*" $output]
} -result {1 1}

test rows-missing-pending {a row absent from the table that pending holds is printed with its reason} -body {
    lassign [rows_run short.md pending_mc] status output
    list $status [string match "*schematic row amplitude_mc: not in the table \\\[open: held open for this case\\\]*" $output]
} -result {0 1}

test rows-missing-stretch {a stretch row absent from the table does not count} -body {
    lassign [rows_run no_stretch.md] status output
    list $status [string match "*schematic row band_low: not in the table, a stretch row*" $output]
} -result {0 1}

test rows-header {a table with an unknown header fails to read} -body {
    lassign [rows_run header.md] status output
    list $status [string match "rows: * has an unknown header *" $output]
} -result {2 1}

test rows-garbled {a table row with too few cells fails to read} -body {
    lassign [rows_run garbled.md] status output
    list $status [string match "rows: * has a row that cannot be read: *" $output]
} -result {2 1}

test rows-missing-table {a missing table fails} -body {
    lassign [rows_run none.md] status output
    list $status [string match "rows: cannot read *none.md" $output]
} -result {2 1}

test rows-missing-limits {a missing limits file fails} -body {
    lassign [rows_run met.md pending none.toml] status output
    list $status [string match "rows: cannot read *none.toml" $output]
} -result {2 1}

test rows-locked-limits {the judge reads every row of the locked VCO limits} -body {
    source [file join $::project checks schematic_rows.tcl]
    llength [rows::read_limits [file join $::project signoff vco.limits.toml]]
} -result 16

cleanupTests
