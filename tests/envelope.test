# Start-up envelope tests

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] helpers.tcl]
source [file join $::project benches envelope.tcl]

set waves [file join $::scratch envelope_[pid]]
file delete -force $waves
file mkdir $waves

# Returns a 1 GHz tone (or another frequency) at time t
proc tone {amplitude t {frequency 1e9}} {
    expr {$amplitude * sin(2.0 * acos(-1.0) * $frequency * $t)}
}

# Returns a tone silent up to 10 ns that then grows as 1 - exp(-(t - 10 ns) / tau)
proc growth {amplitude tau t} {
    if {$t <= 10e-9} { return 0.0 }
    tone [expr {$amplitude * (1.0 - exp(-($t - 10e-9) / $tau))}] $t
}

# Returns a 0.8 V tone silent up to 10 ns, at plateau times 0.8 V up to 60.5 ns
proc plateau {fraction t} {
    if {$t < 10e-9} { return 0.0 }
    if {$t < 60.5e-9} { return [tone [expr {$fraction * 0.8}] $t] }
    tone 0.8 $t
}

# Returns a 0.8 V tone at 111 ns that drifts by change every 18 ns
proc drift {change t} {
    tone [expr {0.8 * (1.0 + $change * ($t - 111e-9) / 18e-9)}] $t
}

# Writes name in the scratch folder once, sampled every 5 ps from 0 to stop
proc wave {name signal {stop 120e-9} {header ""}} {
    set path [file join $::waves $name]
    if {[file exists $path]} { return $path }
    set lines {}
    if {$header ne ""} { lappend lines $header }
    set count [expr {round($stop / 5e-12)}]
    for {set index 0} {$index <= $count} {incr index} {
        set t [expr {$index * 5e-12}]
        lappend lines [format " %.12e  %.12e" $t [apply [list t $signal] $t]]
    }
    set handle [open $path w]
    puts $handle [join $lines "\n"]
    close $handle
    return $path
}

# Writes a small file of given text in the scratch folder
proc text_file {name text} {
    set path [file join $::waves $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Prints a measured figure beside its hand value and returns the hand value if within tolerance
proc against {what measured hand tolerance} {
    puts [format "  %s measured %.5g, by hand %s" $what $measured $hand]
    if {abs($measured - $hand) <= $tolerance} { return $hand }
    return $measured
}

test parabola-uneven {the peak of a parabola sampled unevenly is found exactly} -body {
    # Expect the vertex of 1 - (t - 1.3)^2 at t = 1.3 and 1.0
    lmap value [envelope::peaks {0.5 1.0 2.0} {0.36 0.91 0.51}] { format %.6g $value }
} -result {1.3 1}

test floor-start {extrema under 1 mV before the first real cycle are ignored} -body {
    # Expect the 0.5 V peak at t = 5 and the later 0.5 mV trough at t = 7
    lmap value [envelope::peaks {0 1 2 3 4 5 6 7 8} {0 0.0005 0 -0.0004 0 0.5 0 -0.0005 0}] { format %.6g $value }
} -result {5 0.5 7 0.0005}

test exponential {an exponential start settles at t0 + tau ln 10} -body {
    # Expect 10 ns + 12 ns ln 10 = 37.631 ns and 0.8 V
    set result [envelope::measure_file [wave exponential.txt {growth 0.8 12e-9 $t}]]
    list [against "exponential settle_ns" [dict get $result settle_ns] 37.631 0.3] \
        [against "exponential amplitude_v" [dict get $result amplitude_v] 0.8 0.004]
} -result {37.631 0.8}

test header {a header line of vector names is skipped} -body {
    # Expect the same as the exponential case
    set result [envelope::measure_file [wave header.txt {growth 0.8 12e-9 $t} 120e-9 " time  v(outp)-v(outn)"]]
    list [against "header settle_ns" [dict get $result settle_ns] 37.631 0.3] \
        [against "header amplitude_v" [dict get $result amplitude_v] 0.8 0.004]
} -result {37.631 0.8}

test step-below {a plateau at 0.895 A settles only at the step to A} -body {
    # Expect 60.25 ns + 0.5 ns (0.9 - 0.895) / (1 - 0.895) = 60.2738 ns between the last low and first high peak
    set result [envelope::measure_file [wave below.txt {plateau 0.895 $t}]]
    list [against "step-below settle_ns" [dict get $result settle_ns] 60.2738 0.001] \
        [against "step-below amplitude_v" [dict get $result amplitude_v] 0.8 0.0001]
} -result {60.2738 0.8}

test step-above {a plateau at 0.905 A settles at its first peak} -body {
    # Expect the first peak of the plateau at 10.25 ns
    set result [envelope::measure_file [wave above.txt {plateau 0.905 $t}]]
    list [against "step-above settle_ns" [dict get $result settle_ns] 10.25 0.001] \
        [against "step-above amplitude_v" [dict get $result amplitude_v] 0.8 0.0001]
} -result {10.25 0.8}

test growing {an amplitude still growing at the end is not settled} -body {
    # Expect the window means near 0.317 V and 0.272 V, 14 % apart
    envelope::measure_file [wave growing.txt {growth 0.8 200e-9 $t}]
} -returnCodes error -match glob -result {envelope: not settled, *}

test drift-large {a drift of 3 % between the last two windows fails} -body {
    envelope::measure_file [wave drift3.txt {drift 0.03 $t}]
} -returnCodes error -match glob -result {envelope: not settled, *(3.0 % apart, limit 2.0 %)}

test drift-small {a drift of 1 % between the last two windows passes} -body {
    # Expect 0.8 V as the mean of peaks placed evenly about 111 ns, settled from the first peak at 0.25 ns
    set result [envelope::measure_file [wave drift1.txt {drift 0.01 $t}]]
    list [against "drift-small settle_ns" [dict get $result settle_ns] 0.25 0.001] \
        [against "drift-small amplitude_v" [dict get $result amplitude_v] 0.8 0.0001]
} -result {0.25 0.8}

test noise {1 mV of noise is no oscillation} -body {
    expr {srand(7)}
    envelope::measure_file [wave noise.txt {expr {0.001 * (2.0 * rand() - 1.0)}}]
} -returnCodes error -match glob -result {envelope: no oscillation, *}

test few-cycles {a 50 MHz tone has too few peaks in the last window} -body {
    # Expect two peaks between 102 and 120 ns, at 105 and 115 ns
    envelope::measure_file [wave slow.txt {tone 0.8 $t 50e6}]
} -returnCodes error -result {envelope: too few cycles, 2 peaks in the last 18.0 ns where 10 are needed}

test file-missing {a missing waveform file fails} -body {
    envelope::measure_file [file join $waves none.txt]
} -returnCodes error -match glob -result {envelope: no waveform file *}

test file-empty {an empty waveform file fails} -body {
    envelope::measure_file [text_file empty.txt ""]
} -returnCodes error -match glob -result {envelope: * holds no samples}

test file-header-only {a header without samples fails} -body {
    envelope::measure_file [text_file bare.txt "time v(outp)-v(outn)\n"]
} -returnCodes error -match glob -result {envelope: * holds no samples}

test file-garbled {a non-numeric line in the middle fails} -body {
    envelope::measure_file [text_file garbled.txt "0 0\n5e-12 0.1\ntime v(outp)\n1e-11 0.2\n"]
} -returnCodes error -match glob -result {envelope: * line 3 is not a time and a voltage}

test file-columns {a line of three columns fails} -body {
    envelope::measure_file [text_file columns.txt "0 0\n5e-12 0.1 0.2\n"]
} -returnCodes error -match glob -result {envelope: * line 2 is not a time and a voltage}

test file-backwards {a time that goes back fails} -body {
    envelope::measure_file [text_file backwards.txt "0 0\n1e-11 0.1\n5e-12 0.2\n"]
} -returnCodes error -match glob -result {envelope: * line 3 goes back in time}

# Runs the post script on a run folder; returns {exit-code stdout stderr}
proc run_post {folder} {
    set ::env(SIGNOFF_DIR) $folder
    set errors [file join $::waves post.err]
    set status [catch {exec tclsh [file join $::project benches startup_post.tcl] 2>$errors} output options]
    unset ::env(SIGNOFF_DIR)
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    set handle [open $errors r]
    set text [read $handle]
    close $handle
    return [list $code $output $text]
}

# Copies waveforms into a fresh run folder as wave_LABEL.txt, in the order given
proc run_folder {name args} {
    set folder [file join $::waves $name]
    file delete -force $folder
    file mkdir $folder
    foreach {label path} $args {
        file copy $path [file join $folder wave_$label.txt]
    }
    return $folder
}

# Compares labels and figures of post output in order with hand values, which it returns if all agree
proc figures_against {output hands} {
    set seen {}
    foreach line [split $output "\n"] {
        if {[regexp {^(\w+): } $line - label]} {
            lappend seen $label
        } elseif {[regexp {^(\w+) = (\S+)$} $line - name value]} {
            lappend seen [list $name $value]
        }
    }
    if {[llength $seen] != [llength $hands]} { return $seen }
    foreach item $seen hand $hands {
        if {[llength $hand] == 1} {
            if {$item ne $hand} { return $seen }
            continue
        }
        lassign $item name value
        lassign $hand hand_name hand_value
        set tolerance [expr {$name eq "settle_ns" ? 0.3 : 0.005 * $hand_value}]
        if {$name ne $hand_name || [against "post $name" $value $hand_value $tolerance] ne $hand_value} {
            return $seen
        }
    }
    return $hands
}

set large {growth 0.8 12e-9 $t}
set small {growth 0.5 8e-9 $t}

test post-two {two configurations print their figures in name order} -body {
    # Expect 0.8 V at 10 + 12 ln 10 = 37.631 ns and 0.5 V at 10 + 8 ln 10 = 28.421 ns
    set folder [run_folder run_two sb4_mid [wave small.txt $small] sb4_lo [wave exponential.txt $large]]
    lassign [run_post $folder] code output errors
    list $code [figures_against $output {sb4_lo {amplitude_v 0.8} {settle_ns 37.631} sb4_mid {amplitude_v 0.5} {settle_ns 28.421}}]
} -result {0 {sb4_lo {amplitude_v 0.8} {settle_ns 37.631} sb4_mid {amplitude_v 0.5} {settle_ns 28.421}}}

test post-swapped {the same files under swapped names print in name order} -body {
    # Expect the hand values of post-two, swapped
    set folder [run_folder run_swapped sb4_lo [wave small.txt $small] sb4_mid [wave exponential.txt $large]]
    lassign [run_post $folder] code output errors
    list $code [figures_against $output {sb4_lo {amplitude_v 0.5} {settle_ns 28.421} sb4_mid {amplitude_v 0.8} {settle_ns 37.631}}]
} -result {0 {sb4_lo {amplitude_v 0.5} {settle_ns 28.421} sb4_mid {amplitude_v 0.8} {settle_ns 37.631}}}

test post-unsettled {a configuration that has not settled prints no figure and fails the run} -body {
    set folder [run_folder run_unsettled sb4_lo [wave growing.txt {growth 0.8 200e-9 $t}] sb4_mid [wave exponential.txt $large]]
    lassign [run_post $folder] code output errors
    list $code [figures_against $output {sb4_mid {amplitude_v 0.8} {settle_ns 37.631}}] \
        [string match "*sb4_lo: envelope: not settled*" $errors]
} -result {1 {sb4_mid {amplitude_v 0.8} {settle_ns 37.631}} 1}

test post-none {a run folder without a wave file fails} -body {
    lassign [run_post [run_folder run_none]] code output errors
    list $code $output [string match "*no wave_*.txt file*" $errors]
} -result {1 {} 1}

file delete -force $waves
cleanupTests
