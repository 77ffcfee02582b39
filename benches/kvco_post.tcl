# Kvco bench post script

source [file join [file dirname [file normalize [info script]]] tuning.tcl]

namespace eval kvco {}

# Returns the mean control voltage of a point over the crossings window
proc kvco::control {folder point} {
    set path [file join $folder vctrl_$point]
    lassign [envelope::read_wave $path] times values
    if {[catch {tuning::window $times $values $::tuning::counted $::tuning::stop} window]} {
        return -code error "kvco: control voltage file $path, $window"
    }
    set samples [lindex $window 1]
    return [expr {[tcl::mathop::+ {*}$samples] / [llength $samples]}]
}

# Returns {slope lines} of the given sub-bands, sub-band n at points 2n and 2n + 1.
# The step is the difference of the two control voltages that the run wrote, in
# whichever order the deck placed them.
proc kvco::measure {folder bands} {
    set slopes {}
    set lines {}
    foreach band $bands {
        set pair {}
        foreach point [list [expr {2 * $band}] [expr {2 * $band + 1}]] {
            lappend pair [list [control $folder $point] [lindex [tuning::settled_point $folder $point] 2]]
        }
        lassign [lsort -real -index 0 $pair] below above
        lassign $below v_below f_below
        lassign $above v_above f_above
        if {$v_above == $v_below} {
            return -code error [format "kvco: sub-band %d runs both points at %.6f V, so it has no step" $band $v_below]
        }
        lappend slopes [tuning::kvco $f_below $f_above [expr {$v_above - $v_below}]]
        lappend lines [format "sub-band %d: %.2f MHz at %.4f V and %.2f MHz at %.4f V" $band \
            [expr {$f_below / 1e6}] $v_below [expr {$f_above / 1e6}] $v_above]
    }
    return [list $slopes $lines]
}

proc kvco::main {} {
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        error "kvco: SIGNOFF_DIR is not set"
    }
    lassign [measure $::env(SIGNOFF_DIR) {0 1 2 3 4}] slopes lines

    # Print the figures only once every sub-band has been measured
    foreach line $lines { puts $line }
    foreach slope $slopes { puts [format "kvco_mhz_per_v = %.3f" $slope] }
}

# Run only as a script, so tests can source the procedures
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch kvco::main message]} {
        puts stderr $message
        exit 1
    }
}
