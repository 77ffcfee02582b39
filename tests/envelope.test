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
proc growth {amplitude tau t {frequency 1e9}} {
    if {$t <= 10e-9} { return 0.0 }
    tone [expr {$amplitude * (1.0 - exp(-($t - 10e-9) / $tau))}] $t $frequency
}

# Returns a 0.8 V tone at plateau times 0.8 V from 10 ns up to 60.5 ns, after a 1 uV kick response
proc plateau {fraction t} {
    if {$t < 10e-9} { return [tone 1e-6 $t] }
    if {$t < 60.5e-9} { return [tone [expr {$fraction * 0.8}] $t] }
    tone 0.8 $t
}

# Returns a 1 GHz tone that rises from 10 ns with a 3 ns time constant to amplitude
# times shape, shape given as an expression of t
proc fronted {amplitude shape t} {
    if {$t <= 10e-9} { return 0.0 }
    set envelope [expr {$amplitude * (1.0 - exp(-($t - 10e-9) / 3e-9)) * [uplevel 1 [list expr $shape]]}]
    tone $envelope $t
}

# Returns a 0.8 V tone, risen from 10 ns, that drifts by change every 18 ns about 111 ns
proc drift {change t} {
    fronted 0.8 {1.0 + $change * ($t - 111e-9) / 18e-9} $t
}

# Returns a risen 0.8 V tone whose positive peaks sit offset above its negative ones
proc offset {offset t} {
    if {$t <= 10e-9} { return 0.0 }
    set rise [expr {1.0 - exp(-($t - 10e-9) / 3e-9)}]
    expr {$rise * ([tone 0.8 $t] + $offset)}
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

# Returns figures of a measured result: state, amplitude_v and settle_ns rounded to the digits given
proc measured {result {digits 4}} {
    list [dict get $result state] [format %.${digits}g [dict get $result amplitude_v]] [format %.1f [dict get $result settle_ns]]
}

test growing {an amplitude still growing fast at the end spreads in the last window and has not settled} -body {
    # Expect the least peak of the last window, 0.8 (1 - exp(-92 ns / 200 ns)) = 0.2956 V, and the run's 120 ns
    measured [envelope::measure_file [wave growing.txt {growth 0.8 200e-9 $t}]]
} -result {unsteady 0.2956 120.0}

test slow-growing {an amplitude growing slowly at the end has not settled} -body {
    # Expect the slope at 102 ns, 0.8 V / 30 ns exp(-92 / 30) = 1.24 mV/ns, to move the mean peak
    # of 0.772 V by 16 % in 100 ns, the least peak 0.8 (1 - exp(-92.25 / 30)) = 0.763 V, and the run's length
    set result [envelope::measure_file [wave slow_growing.txt {growth 0.8 30e-9 $t}]]
    list {*}[measured $result 3] [against "slow-growing drift_pct" [dict get $result drift_pct] 16.1 1.0]
} -result {growing 0.763 120.0 16.1}

test drift-past {a drift of 2.06 % in 100 ns is past the 2 % limit} -body {
    # Expect 0.37 % in 18 ns, that is 2.056 % in 100 ns, and the least peak of the last window
    set result [envelope::measure_file [wave drift37.txt {drift 0.0037 $t}]]
    list {*}[measured $result] [format %.2f [dict get $result drift_pct]]
} -result {growing 0.7986 120.0 2.06}

test drift-past-down {a fall of 2.06 % in 100 ns is past the 2 % limit} -body {
    set result [envelope::measure_file [wave drift_down37.txt {drift -0.0037 $t}]]
    list {*}[measured $result] [format %.2f [dict get $result drift_pct]]
} -result {dying 0.7986 120.0 -2.06}

test drift-inside {a drift of 1.94 % in 100 ns is inside the 2 % limit} -body {
    # Expect 0.8 V as the mean of peaks placed evenly about 111 ns
    set result [envelope::measure_file [wave drift35.txt {drift 0.0035 $t}]]
    list {*}[measured $result] [format %.2f [dict get $result drift_pct]]
} -result {settled 0.8 17.5 1.94}

test modulated {a 1 GHz tone with 40 % modulation at an 18 ns period has not settled} -body {
    # Expect the least peak near 0.6 V; the mean of the last window is 1.0 V
    measured [envelope::measure_file [wave modulated.txt {fronted 1.0 {1.0 + 0.4 * sin(2.0 * acos(-1.0) * $t / 18e-9)} $t}]] 2
} -result {unsteady 0.6 120.0}

test modulated-from-zero {the same modulated tone at full swing from t = 0 never rose above its start} -body {
    measured [envelope::measure_file [wave modulated_zero.txt {tone [expr {1.0 + 0.4 * sin(2.0 * acos(-1.0) * $t / 18e-9)}] $t}]] 2
} -result {no_startup 0.6 120.0}

test dying-slow {a tone dying with a 2 us time constant after its start has not settled} -body {
    # Expect a slope of -1/2 us, -5 % in 100 ns, and the least peak 1.2 exp(-120 ns / 2 us) = 1.130 V
    set result [envelope::measure_file [wave dying_slow.txt {fronted 1.2 {exp(-$t / 2e-6)} $t}]]
    list {*}[measured $result] [format %.1f [dict get $result drift_pct]]
} -result {dying 1.13 120.0 -5.0}

test dying-slow-from-zero {a tone dying from 1.2 V at t = 0 with a 2 us time constant never rose} -body {
    measured [envelope::measure_file [wave dying_zero.txt {tone [expr {1.2 * exp(-$t / 2e-6)}] $t}]]
} -result {no_startup 1.13 120.0}

test dying-kick {a kick's response of 0.5 V dying with a 30 ns time constant is no start-up} -body {
    # Expect the least peak of the last window near 0.5 exp(-110 ns / 30 ns) = 12.8 mV
    measured [envelope::measure_file [wave dying_kick.txt {expr {$t <= 10e-9 ? 0.0 : [tone [expr {0.5 * exp(-($t - 10e-9) / 30e-9)}] $t]}}]] 3
} -result {no_startup 0.0129 120.0}

test dead {a kick's response decaying to 1e-14 V is a dead core with its amplitude} -body {
    # Expect 50 uV at 10 ns decaying with 4.93 ns to about 1e-14 V at 120 ns
    set result [envelope::measure_file [wave dead.txt {expr {$t <= 10e-9 ? 0.0 : [tone [expr {5e-5 * exp(-($t - 10e-9) / 4.93e-9)}] $t]}}]]
    list [dict get $result state] [expr {[dict get $result amplitude_v] > 5e-15 && [dict get $result amplitude_v] < 2e-14}] \
        [format %.1f [dict get $result settle_ns]]
} -result {dead 1 120.0}

test flat {a waveform without a peak in its last window is a dead core of zero amplitude} -body {
    measured [envelope::measure_file [wave flat.txt {expr {0.0}}]]
} -result {dead 0 120.0}

test noise {1 mV of noise is no oscillation} -body {
    expr {srand(7)}
    set result [envelope::measure_file [wave noise.txt {expr {0.001 * (2.0 * rand() - 1.0)}}]]
    list [dict get $result state] [expr {[dict get $result amplitude_v] < 0.001}] [format %.1f [dict get $result settle_ns]]
} -result {dead 1 120.0}

test amplitude-under {a settled tone of 9.9 mV is under the 10 mV least amplitude} -body {
    measured [envelope::measure_file [wave amplitude99.txt {growth 0.0099 12e-9 $t}]] 3
} -result {dead 0.0099 120.0}

test amplitude-over {a settled tone of 10.1 mV is over the 10 mV least amplitude} -body {
    # Expect 10 ns + 12 ns ln 10 = 37.6 ns
    measured [envelope::measure_file [wave amplitude101.txt {growth 0.0101 12e-9 $t}]] 3
} -result {settled 0.0101 37.6}

test rise-under {an envelope that rises to 9.5 times its lowest peak has not started} -body {
    # Expect the 0.1 V tone up to 30 ns rising to 0.95 V
    measured [envelope::measure_file [wave rise95.txt {tone [expr {$t < 30e-9 ? 0.1 : 0.1 + 0.85 * (1.0 - exp(-($t - 30e-9) / 5e-9))}] $t}]]
} -result {no_startup 0.95 120.0}

test rise-over {an envelope that rises to 10.5 times its lowest peak has started} -body {
    # Expect 30 ns + 5 ns ln(0.95 / (0.95 - 0.845)) = 41.0 ns to 0.945 V
    measured [envelope::measure_file [wave rise105.txt {tone [expr {$t < 30e-9 ? 0.1 : 0.1 + 0.95 * (1.0 - exp(-($t - 30e-9) / 5e-9))}] $t}]]
} -result {settled 1.05 41.0}

test spread-past {peaks 2.1 % above and below their mean are past the 2 % limit} -body {
    # Expect the negative peaks at 0.8 - 0.0168 = 0.7832 V
    measured [envelope::measure_file [wave offset168.txt {offset 0.0168 $t}]]
} -result {unsteady 0.7832 120.0}

test spread-inside {peaks 1.9 % above and below their mean are inside the 2 % limit} -body {
    # Expect the mean 0.8 V, and 90 % of it between the trough of 0.7021 V at 16.75 ns
    # and the peak of 0.7425 V at 17.25 ns, at 16.97 ns
    measured [envelope::measure_file [wave offset152.txt {offset 0.0152 $t}]]
} -result {settled 0.8 17.0}

test peaks-under {nine peaks in the last window are under the least of ten} -body {
    # Expect a 250 MHz tone to give 2 x 0.25 x 18 = 9 peaks between 102 and 120 ns
    envelope::measure_file [wave peaks9.txt {growth 0.8 12e-9 $t 250e6}]
} -returnCodes error -result {envelope: too few cycles, 9 peaks in the last 18.0 ns where 10 are needed}

test peaks-at {ten peaks in the last window meet the least of ten} -body {
    set result [envelope::measure_file [wave peaks10.txt {growth 0.8 12e-9 $t 270e6}]]
    list [dict get $result window_peaks] {*}[measured $result 3]
} -result {10 settled 0.8 37.6}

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

test post-unsettled {a configuration that has not settled prints the run's length and its least peak} -body {
    # Expect the growing case's figures, 0.2956 V and 120 ns, beside the exponential's
    set folder [run_folder run_unsettled sb4_lo [wave growing.txt {growth 0.8 200e-9 $t}] sb4_mid [wave exponential.txt $large]]
    lassign [run_post $folder] code output errors
    list $code [figures_against $output {sb4_lo {amplitude_v 0.2956} {settle_ns 120} sb4_mid {amplitude_v 0.8} {settle_ns 37.631}}] \
        [regexp -line {^sb4_lo: not settled, .*\(state unsteady, } $output] $errors
} -result {0 {sb4_lo {amplitude_v 0.2956} {settle_ns 120} sb4_mid {amplitude_v 0.8} {settle_ns 37.631}} 1 {}}

test post-dead {a dead core completes the run with its figures} -body {
    set folder [run_folder run_dead sb4_lo [wave dead.txt {expr {$t <= 10e-9 ? 0.0 : [tone [expr {5e-5 * exp(-($t - 10e-9) / 4.93e-9)}] $t]}}]]
    lassign [run_post $folder] code output errors
    list $code [regexp -line {^amplitude_v = 0\.000$} $output] [regexp -line {^settle_ns = 120\.0$} $output] \
        [regexp -line {^sb4_lo: no oscillation, .*\(state dead, } $output] $errors
} -result {0 1 1 1 {}}

test post-garbled {a garbled waveform beside a good one fails the run and prints only the good one} -body {
    set folder [run_folder run_garbled sb4_lo [text_file garbled_post.txt "0 0\n5e-12 0.1\nnan?\n"] sb4_mid [wave exponential.txt $large]]
    lassign [run_post $folder] code output errors
    list $code [figures_against $output {sb4_mid {amplitude_v 0.8} {settle_ns 37.631}}] \
        [string match "*sb4_lo: envelope: * line 3 is not a time and a voltage*" $errors]
} -result {1 {sb4_mid {amplitude_v 0.8} {settle_ns 37.631}} 1}

test post-none {a run folder without a wave file fails} -body {
    lassign [run_post [run_folder run_none]] code output errors
    list $code $output [string match "*no wave_*.txt file*" $errors]
} -result {1 {} 1}

file delete -force $waves
cleanupTests
