# Crossing frequency tests

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] helpers.tcl]
source [file join $::project sizing frequency.tcl]

set frequency_dir [file join $::scratch frequency]
file delete -force $frequency_dir
file mkdir $frequency_dir

# Sample a sine of amplitude 1 and frequency f from 0 to stop at step, with an optional offset
proc sine_wave {f stop step {offset 0.0}} {
    set times {}
    set values {}
    set pi [expr {acos(-1)}]
    for {set t 0.0} {$t <= $stop} {set t [expr {$t + $step}]} {
        lappend times $t
        lappend values [expr {sin(2 * $pi * $f * $t + 0.3) + $offset}]
    }
    return [list $times $values]
}

proc write_wave {name times values} {
    set path [file join $::frequency_dir $name]
    set handle [open $path w]
    foreach t $times v $values { puts $handle [format "%.9e %.9e" $t $v] }
    close $handle
    return $path
}

proc refusal {command pattern} {
    set status [catch {uplevel 1 $command} message]
    if {$status != 1} { return "accepted: $message" }
    if {![string match $pattern $message]} { return "wrong reason: $message" }
    return refused
}

puts "frequency: crossings of known tones"

test frequency-tone {a 1.2 GHz sine sampled at 20 ps reads 1.2 GHz within 0.05 %} -body {
    lassign [sine_wave 1.2e9 60e-9 20e-12] times values
    set f [sizing::crossing_frequency $times $values 30e-9]
    puts [format "frequency: %.6g Hz against 1.2e9" $f]
    expr {abs($f / 1.2e9 - 1) < 5e-4}
} -result 1

test frequency-rising-only {a tone read from rising edges alone is not doubled, as counting both edges would do} -body {
    lassign [sine_wave 1e9 40e-9 10e-12] times values
    set f [sizing::crossing_frequency $times $values 0]
    list [expr {abs($f / 1e9 - 1) < 1e-3}] [expr {abs($f / 2e9 - 1) < 0.1}]
} -result {1 0}

test frequency-window {only crossings after the start time count} -body {
    # 500 MHz for 20 ns, then 1 GHz for 30 ns
    lassign [sine_wave 0.5e9 20e-9 10e-12] slow_t slow_v
    lassign [sine_wave 1e9 30e-9 10e-12] fast_t fast_v
    set times $slow_t
    set values $slow_v
    foreach t [lrange $fast_t 1 end] v [lrange $fast_v 1 end] {
        lappend times [expr {20e-9 + $t}]
        lappend values $v
    }
    set f [sizing::crossing_frequency $times $values 21e-9]
    expr {abs($f / 1e9 - 1) < 1e-3}
} -result 1

test frequency-least-edge {21 crossings are enough for 20 cycles and 20 are not} -body {
    # 1 GHz from t = 0 with the phase 0.3 crosses rising near k ns + 0.952 ns
    lassign [sine_wave 1e9 21e-9 10e-12] times values
    set enough [sizing::crossing_frequency $times $values 0 20]
    set short [refusal {sizing::crossing_frequency $times $values 1e-9 20} "sizing: 20 rising crossings *"]
    list [expr {abs($enough / 1e9 - 1) < 1e-3}] $short
} -result {1 refused}

test frequency-file {a written waveform reads back at its frequency} -body {
    lassign [sine_wave 950e6 40e-9 20e-12] times values
    set path [write_wave tone.txt $times $values]
    set f [sizing::crossing_frequency_file $path 10e-9]
    expr {abs($f / 950e6 - 1) < 1e-3}
} -result 1

test frequency-missing {a missing waveform file fails} -body {
    refusal {sizing::crossing_frequency_file [file join $::frequency_dir none.txt] 0} "sizing: envelope: no waveform file *"
} -result refused

test frequency-garbled {a garbled waveform file fails} -body {
    set path [file join $::frequency_dir garbled.txt]
    set handle [open $path w]
    puts $handle "0 0.1\n1e-12 nonsense\n2e-12 0.3"
    close $handle
    refusal {sizing::crossing_frequency_file $path 0} "sizing: envelope: *"
} -result refused

test frequency-flat {a waveform that never crosses zero fails} -body {
    lassign [sine_wave 1e9 30e-9 10e-12 2.0] times values
    refusal {sizing::crossing_frequency $times $values 0} "sizing: 0 rising crossings *"
} -result refused

test frequency-bad-start {a start time that is not a time fails} -body {
    refusal {sizing::crossing_frequency {0 1} {0 1} late} "sizing: start time 'late' *"
} -result refused

cleanupTests
