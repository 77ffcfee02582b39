# Bank datasheet tests

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] helpers.tcl]
source [file join $::project doc bank_datasheet.tcl]

set run_case [file join $::project tests cases datasheet_run]
set work [file join $::scratch datasheet_[pid]]
file delete -force $work
file mkdir $work

# Copies the recorded run and replaces text in one of its post logs
proc edited_run {name bench corner from to} {
    set folder [file join $::work $name]
    file delete -force $folder
    file copy $::run_case $folder
    set path [file join $folder spec $bench $corner post.log]
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set handle [open $path w]
    puts -nonewline $handle [string map [list $from $to] $text]
    close $handle
    return $folder
}

puts "datasheet: rendering the recorded bank run"

test datasheet-figures {the recorded run gives each unit's figures at their corners} -body {
    set figures [datasheet::read_run $run_case]
    list [dict get $figures switch_unit_1 tt q_on] [dict get $figures switch_unit_4 ss ratio] \
        [dict get $figures switch_unit_2 ff r_on] [dict get $figures varactor_unit tt q_mid]
} -result {37.526 5.4098 3.978 69.305}

test datasheet-table {a rendered row holds the three corners in order} -body {
    set text [datasheet::render [datasheet::read_run $run_case]]
    regexp {\* - on-state Q\n     - 37.53\n     - 25.07\n     - 57.15} $text
} -result 1

test datasheet-missing-log {a run without a post log fails} -body {
    set folder [edited_run missing switch_ac ss {} {}]
    file delete [file join $folder spec switch_ac ss post.log]
    datasheet::read_run $folder
} -returnCodes error -match glob -result {datasheet: no post log *ss/post.log}

test datasheet-garbled {a garbled figure fails} -body {
    datasheet::read_run [edited_run garbled switch_ac tt {q_on = 39.039 (switch_unit_2)} {q_on = 39.o39 (switch_unit_2)}]
} -returnCodes error -result {datasheet: 0 values of q_on of switch_unit_2 at tt where one is needed}

test datasheet-twice {a figure printed twice fails} -body {
    datasheet::read_run [edited_run twice varactor_ac ff {q_mid = } "q_mid = 1.0\nq_mid = "]
} -returnCodes error -result {datasheet: 2 values of q_mid of varactor_unit at ff where one is needed}

file delete -force $work
cleanupTests
