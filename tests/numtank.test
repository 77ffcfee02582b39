# numtank procedure tests

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

# Calls one numtank command in a fresh cell inside Magic and returns
# {ok|refused message painted-layers}
proc try_draw {command} {
    set output [magic_run [string map [list @PATH@ [file join $::project numtank] @COMMAND@ $command] {
        lappend auto_path @PATH@
        package require numtank
        cellname rename (UNNAMED) trial
        load trial
        set status [catch {@COMMAND@} message]
        box values -500um -500um 500um 500um
        select area
        puts "RESULT [list [expr {$status ? {refused} : {ok}}] [expr {$status ? $message : {}}] [lindex [what -list] 0]]"
    }]]
    if {![regexp -line {^RESULT (.*)$} $output - result]} {
        error "no result from Magic: $output"
    }
    return $result
}

# Refused: one line naming the fault, and nothing painted
proc refusal {command pattern} {
    lassign [try_draw $command] state message layers
    return [list $state [regexp -- $pattern $message] [string match "numtank: *" $message] \
        [expr {[string first "\n" $message] < 0}] [llength $layers]]
}

puts "drawing numtank trials"

test row-width-at-minimum {a 0.42 um finger is drawn} -body {
    lindex [try_draw {numtank::finger_row nfet_g5v0d10v5 0.42 0.5 "D A B B A D"}] 0
} -result ok

test row-width-under {a 0.415 um finger, just under the minimum, is refused} -body {
    refusal {numtank::finger_row nfet_g5v0d10v5 0.415 0.5 "D A B B A D"} {under the thick-oxide minimum}
} -result {refused 1 1 1 0}

test row-length-under {a 0.495 um gate, just under the minimum, is refused} -body {
    refusal {numtank::finger_row pfet_g5v0d10v5 2 0.495 "D A B B A D"} {gate length 0.495}
} -result {refused 1 1 1 0}

test row-length-at-minimum {a 0.5 um gate is drawn} -body {
    lindex [try_draw {numtank::finger_row pfet_g5v0d10v5 2 0.5 "D A B B A D"}] 0
} -result ok

test row-off-grid {a width off the 5 nm grid is refused} -body {
    refusal {numtank::finger_row nfet_g5v0d10v5 2.001 0.5 "D A B B A D"} {grid}
} -result {refused 1 1 1 0}

test row-not-number {a width that is not a number is refused} -body {
    refusal {numtank::finger_row nfet_g5v0d10v5 wide 0.5 "D A B B A D"} {not a number}
} -result {refused 1 1 1 0}

test row-unknown-kind {an unknown device kind is refused} -body {
    refusal {numtank::finger_row nokit_nfet 2 0.5 "D A B B A D"} {unknown device kind 'nokit_nfet'}
} -result {refused 1 1 1 0}

test row-inner-dummy {a dummy inside the row is refused} -body {
    refusal {numtank::finger_row nfet_g5v0d10v5 2 0.5 "A B D B A"} {dummy inside the row}
} -result {refused 1 1 1 0}

test row-no-sharing {an order that cannot share diffusion is refused} -body {
    refusal {numtank::finger_row nfet_g5v0d10v5 2 0.5 "D A B A B D"} {cannot share diffusion}
} -result {refused 1 1 1 0}

test row-bad-letter {a finger that is not one capital letter is refused} -body {
    refusal {numtank::finger_row nfet_g5v0d10v5 2 0.5 "D A b D"} {not one capital letter}
} -result {refused 1 1 1 0}

test pair-odd-count {an odd finger count per device is refused} -body {
    refusal {numtank::cross_pair nfet_g5v0d10v5 3 0.5 "D A B D"} {odd finger count}
} -result {refused 1 1 1 0}

test pair-off-centre {an order whose centroids differ is refused} -body {
    refusal {numtank::cross_pair nfet_g5v0d10v5 3 0.5 "D A A B B D"} {not common-centroid}
} -result {refused 1 1 1 0}

test pair-unequal {unequal finger counts are refused} -body {
    refusal {numtank::cross_pair nfet_g5v0d10v5 3 0.5 "D A B B A A D"} {equal counts|share diffusion}
} -result {refused 1 1 1 0}

test pair-no-dummy {a pair without end dummies is refused} -body {
    refusal {numtank::cross_pair nfet_g5v0d10v5 3 0.5 "A B B A"} {dummies}
} -result {refused 1 1 1 0}

test pair-two-dummies {two dummies at one end are refused} -body {
    refusal {numtank::cross_pair nfet_g5v0d10v5 3 0.5 "D D A B B A D"} {exactly one dummy}
} -result {refused 1 1 1 0}

test pair-unknown-kind {an unknown pair kind is refused} -body {
    refusal {numtank::cross_pair nokit_pfet 3 0.5 "D A B B A D"} {unknown device kind}
} -result {refused 1 1 1 0}

test pair-narrow {a finger too narrow for the three buses is refused} -body {
    refusal {numtank::cross_pair nfet_g5v0d10v5 2.0 0.5 "D A B B A D"} {no room}
} -result {refused 1 1 1 0}

test pair-wide {a finger wider than latch-up allows is refused} -body {
    refusal {numtank::cross_pair pfet_g5v0d10v5 24.5 0.5 "D A B B A D"} {15 um}
} -result {refused 1 1 1 0}

test pair-short-gate {a pair gate under the minimum is refused before any drawing} -body {
    refusal {numtank::cross_pair nfet_g5v0d10v5 3 0.45 "D A B B A D"} {gate length}
} -result {refused 1 1 1 0}

test ring-unknown-kind {an unknown ring kind is refused} -body {
    refusal {numtank::guard_ring q 0 0 10 10} {unknown ring kind}
} -result {refused 1 1 1 0}

test ring-too-small {a ring box too small for its width is refused} -body {
    refusal {numtank::guard_ring p 0 0 1 10} {too small}
} -result {refused 1 1 1 0}

test pair-drawn {a legal pair is drawn with every ring layer} -body {
    lassign [try_draw {numtank::cross_pair nfet_g5v0d10v5 3 0.5 "D A B B A D"}] state message layers
    list $state [expr {"mvpsubdiff" in $layers && "mvpsubdiffcont" in $layers}] [expr {"metal2" in $layers}]
} -result {ok 1 1}

cleanupTests
