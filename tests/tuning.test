# Tuning figure tests

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] helpers.tcl]
source [file join $::project benches tuning.tcl]

set tuning_dir [file join $::scratch tuning]
file delete -force $tuning_dir
file mkdir $tuning_dir

# Samples an expression in t (and pi) from 0 to stop every step
proc tuning_wave {expression stop step} {
    set pi [expr {acos(-1)}]
    set count [expr {int(round($stop / $step))}]
    set times {}
    set values {}
    for {set index 0} {$index <= $count} {incr index} {
        set t [expr {$index * $step}]
        lappend times $t
        lappend values [expr $expression]
    }
    return [list $times $values]
}

proc tuning_write {name times values} {
    set path [file join $::tuning_dir $name]
    set handle [open $path w]
    puts $handle "time v(outp,outn)"
    foreach t $times v $values { puts $handle [format "%.9e %.9e" $t $v] }
    close $handle
    return $path
}

# Prints the comparison and returns 1 when value is within percent of hand
proc tuning_within {label value hand percent} {
    set error [expr {100.0 * abs($value - $hand) / abs($hand)}]
    puts [format "tuning: %s %.8g against hand %.8g (%.4f %%, limit %g %%)" $label $value $hand $error $percent]
    expr {$error <= $percent}
}

# Prints the comparison and returns 1 when the two lists agree within a microunit
proc tuning_same {label values hands} {
    puts "tuning: $label {$values} against hand {$hands}"
    if {[llength $values] != [llength $hands]} { return 0 }
    foreach value $values hand $hands {
        if {abs($value - $hand) > 1e-6} { return 0 }
    }
    return 1
}

proc tuning_refusal {command pattern} {
    set status [catch {uplevel 1 $command} message]
    if {$status != 1} { return "accepted: $message" }
    puts "tuning: refused, $message"
    if {![string match $pattern $message]} { return "wrong reason: $message" }
    if {[string first "\n" $message] >= 0} { return "more than one line: $message" }
    return refused
}

# Builds a bands dict from five {lo hi} pairs in MHz, sub-band 0 first
proc tuning_bands {pairs} {
    set bands [dict create]
    set band 0
    foreach pair $pairs {
        lassign $pair lo hi
        dict set bands $band [dict create lo [expr {$lo * 1e6}] hi [expr {$hi * 1e6}]]
        incr band
    }
    return $bands
}

puts "tuning: FFT peak of known tones"

test tuning-fft-tone {a 1.2 GHz sine sampled at 20 ps over 25 ns reads 1.2 GHz within 0.2 %} -body {
    lassign [tuning_wave {sin(2 * $pi * 1.2e9 * $t + 0.3)} 25e-9 20e-12] times values
    tuning_within "FFT of 1.2 GHz, Hz" [tuning::fft_frequency $times $values 0 25e-9] 1.2e9 0.2
} -result 1

test tuning-fft-half-bin {a tone halfway between bins 30 and 31 reads within 0.3 %} -body {
    # Take exactly 1024 samples at 25 ps, so N = 1024 and T = 25.6 ns without resampling
    set f [expr {30.5 / 25.6e-9}]
    lassign [tuning_wave "sin(2 * \$pi * $f * \$t + 0.3)" [expr {1023 * 25e-12}] 25e-12] times values
    puts "tuning: [llength $times] samples, f * T = [format %.3f [expr {$f * 25.6e-9}]]"
    tuning_within "FFT between bins, Hz" [tuning::fft_frequency $times $values 0 26e-9] $f 0.3
} -result 1

test tuning-fft-harmonic {a 950 MHz tone with a 20 % third harmonic reads 950 MHz within 0.3 %} -body {
    lassign [tuning_wave {sin(2 * $pi * 950e6 * $t + 0.3) + 0.2 * sin(2 * $pi * 2850e6 * $t + 1.1)} 25e-9 20e-12] times values
    tuning_within "FFT of 950 MHz with harmonic, Hz" [tuning::fft_frequency $times $values 0 25e-9] 950e6 0.3
} -result 1

test tuning-fft-not-doubled {a single tone of period 1.25 ns reads 1 / period, neither doubled nor halved} -body {
    set period 1.25e-9
    lassign [tuning_wave "0.4 + 0.8 * cos(2 * \$pi * \$t / $period)" 30e-9 10e-12] times values
    set f [tuning::fft_frequency $times $values 5e-9 30e-9]
    list [tuning_within "FFT against 1 / period, Hz" $f [expr {1.0 / $period}] 0.3] \
        [expr {abs($f * $period - 2) < 0.1}] [expr {abs($f * $period - 0.5) < 0.1}]
} -result {1 0 0}

test tuning-fft-few {a window of fewer than 16 samples fails} -body {
    lassign [tuning_wave {sin(2 * $pi * 1e9 * $t)} 25e-9 100e-12] times values
    tuning_refusal {tuning::fft_frequency $times $values 10e-9 10.95e-9} "tuning: 10 samples from *, at least 16 are needed"
} -result refused

test tuning-fft-samples-under {a window of 15 samples, one under the least of 16, fails} -body {
    lassign [tuning_wave {sin(2 * $pi * 1e9 * $t)} 25e-9 100e-12] times values
    tuning_refusal {tuning::fft_frequency $times $values 10e-9 11.45e-9} "tuning: 15 samples from *, at least 16 are needed"
} -result refused

test tuning-window-samples-at {a window of exactly 16 samples is taken} -body {
    lassign [tuning_wave {sin(2 * $pi * 1e9 * $t)} 25e-9 100e-12] times values
    llength [lindex [tuning::window $times $values 10e-9 11.55e-9] 0]
} -result 16

test tuning-fft-flat {a flat window fails} -body {
    lassign [tuning_wave {0.7} 25e-9 20e-12] times values
    tuning_refusal {tuning::fft_frequency $times $values 0 25e-9} "tuning: the waveform is flat at 0.7 V *"
} -result refused

test tuning-fft-edge {a tone too slow for the window peaks at bin 1 and fails} -body {
    lassign [tuning_wave {sin(2 * $pi * 50e6 * $t)} 25e-9 20e-12] times values
    tuning_refusal {tuning::fft_frequency $times $values 0 25e-9} "tuning: the spectral peak sits at bin 1 of *"
} -result refused

test tuning-fft-file {a written waveform reads back at its frequency} -body {
    lassign [tuning_wave {sin(2 * $pi * 1.1e9 * $t + 0.3)} 30e-9 20e-12] times values
    set path [tuning_write tone.txt $times $values]
    tuning_within "FFT of the 1.1 GHz file, Hz" [tuning::fft_frequency_file $path 5e-9 30e-9] 1.1e9 0.2
} -result 1

test tuning-fft-file-missing {a missing waveform file fails} -body {
    tuning_refusal {tuning::fft_frequency_file [file join $::tuning_dir none.txt] 0 25e-9} "tuning: envelope: no waveform file *"
} -result refused

test tuning-fft-file-garbled {a garbled waveform file fails} -body {
    set path [file join $::tuning_dir garbled.txt]
    set handle [open $path w]
    puts $handle "0 0.1\n1e-12 nonsense\n2e-12 0.3"
    close $handle
    tuning_refusal {tuning::fft_frequency_file $path 0 1e-9} "tuning: envelope: * line 2 is not a time and a voltage"
} -result refused

puts "tuning: LC frequency from .ac admittances"

# Builds {freqs y_total z_branch} for a branch of r and l in parallel with c
proc tuning_tank {r l c {freqs {0.8e9 0.9e9 1.0e9 1.1e9 1.2e9}}} {
    set pi [expr {acos(-1)}]
    set y_total {}
    set z_branch {}
    foreach f $freqs {
        set w [expr {2 * $pi * $f}]
        set magnitude [expr {$r * $r + $w * $w * $l * $l}]
        lappend z_branch [list $r [expr {$w * $l}]]
        lappend y_total [list [expr {$r / $magnitude}] [expr {-$w * $l / $magnitude + $w * $c}]]
    }
    return [list $freqs $y_total $z_branch]
}

test tuning-lc-ideal {an ideal 4.5 nH coil with 6 pF reads C, L and 1 / (2 pi sqrt(LC)) at 1 GHz within 0.01 %} -body {
    set result [tuning::lc_frequency {*}[tuning_tank 0 4.5e-9 6e-12] 1e9]
    set hand [expr {1.0 / (2 * acos(-1) * sqrt(4.5e-9 * 6e-12))}]
    list [tuning_within "C, F" [dict get $result c_f] 6e-12 0.01] \
        [tuning_within "L, H" [dict get $result l_h] 4.5e-9 0.01] \
        [tuning_within "f, Hz" [dict get $result f_hz] $hand 0.01]
} -result {1 1 1}

test tuning-lc-series-r {a 3 ohm series resistance in the branch still gives 6 pF, also between .ac points} -body {
    set tank [tuning_tank 3 4.5e-9 6e-12]
    set at_point [tuning::lc_frequency {*}$tank 1e9]
    set between [tuning::lc_frequency {*}$tank 1.05e9]
    list [tuning_within "C at 1 GHz, F" [dict get $at_point c_f] 6e-12 0.01] \
        [tuning_within "L at 1 GHz, H" [dict get $at_point l_h] 4.5e-9 0.01] \
        [tuning_within "C at 1.05 GHz, F" [dict get $between c_f] 6e-12 0.01]
} -result {1 1 1}

test tuning-lc-outside {a frequency outside the .ac sweep fails on both sides} -body {
    set tank [tuning_tank 0 4.5e-9 6e-12]
    list [tuning_refusal {tuning::lc_frequency {*}$tank 1.3e9} "tuning: 1.3e+09 Hz is outside the .ac sweep *"] \
        [tuning_refusal {tuning::lc_frequency {*}$tank 0.7e9} "tuning: 7e+08 Hz is outside the .ac sweep *"]
} -result {refused refused}

test tuning-lc-lengths {mismatched list lengths fail} -body {
    lassign [tuning_tank 0 4.5e-9 6e-12] freqs y_total z_branch
    list [tuning_refusal {tuning::lc_frequency $freqs [lrange $y_total 0 3] $z_branch 1e9} "tuning: 5 frequencies against 4 admittances and 5 *"] \
        [tuning_refusal {tuning::lc_frequency [lrange $freqs 1 end] $y_total $z_branch 1e9} "tuning: 4 frequencies against 5 admittances and 5 *"]
} -result {refused refused}

test tuning-lc-garbled {a garbled number fails} -body {
    lassign [tuning_tank 0 4.5e-9 6e-12] freqs y_total z_branch
    lset y_total 2 1 abc
    list [tuning_refusal {tuning::lc_frequency $freqs $y_total $z_branch 1e9} "tuning: admittance at * imaginary part 'abc' is not a number"] \
        [tuning_refusal {tuning::lc_frequency {0.8e9 0.9e9 fast 1.1e9 1.2e9} $y_total $z_branch 1e9} "tuning: .ac frequency 'fast' is not a number"]
} -result {refused refused}

test tuning-lc-not-capacitive {a purely inductive total admittance gives a negative C and fails} -body {
    # Put 2 nH across the port while the branch holds 4.5 nH, so the rest is an inductance
    lassign [tuning_tank 0 4.5e-9 6e-12] freqs y_total z_branch
    lassign [tuning_tank 0 2e-9 0] - inductive
    tuning_refusal {tuning::lc_frequency $freqs $inductive $z_branch 1e9} "tuning: capacitance across the tank at 1e+09 Hz is -* pF, not positive"
} -result refused

test tuning-lc-not-inductive {a capacitive branch gives a negative L and fails} -body {
    lassign [tuning_tank 0 4.5e-9 6e-12] freqs y_total z_branch
    set capacitive [lmap z $z_branch { list 0 [expr {-[lindex $z 1]}] }]
    tuning_refusal {tuning::lc_frequency $freqs $y_total $capacitive 1e9} "tuning: branch inductance at 1e+09 Hz is -* nH, not positive"
} -result refused

puts "tuning: sub-band figures"

test tuning-band-hand {every figure of a round-number band plan matches its hand value} -body {
    set figures [tuning::band_figures [tuning_bands {{1240 1340} {1150 1255} {1070 1162} {990 1085} {920 1000}}]]
    list [tuning_within "fmin, MHz" [dict get $figures fmin_mhz] 920 1e-9] \
        [tuning_within "fmax, MHz" [dict get $figures fmax_mhz] 1340 1e-9] \
        [tuning_within "range, %" [dict get $figures range_pct] [expr {200.0 * 420 / 2260}] 1e-9] \
        [tuning_same "overlaps, MHz" [dict get $figures overlaps] {15 12 15 10}] \
        [tuning_same "steps, MHz" [dict get $figures steps] {85 93 77 85}] \
        [tuning_same "least overlap and step, MHz" [list [dict get $figures least_overlap_mhz] [dict get $figures least_step_mhz]] {10 77}]
} -result {1 1 1 1 1 1}

test tuning-band-overlap-order {the least overlap is found at the top pair and at the bottom pair} -body {
    set top [tuning::band_figures [tuning_bands {{1245 1340} {1140 1250} {1050 1160} {960 1070} {900 980}}]]
    set bottom [tuning::band_figures [tuning_bands {{1230 1340} {1140 1250} {1050 1160} {975 1070} {900 980}}]]
    list [tuning_same "overlaps, least at pair 0, MHz" [list {*}[dict get $top overlaps] [dict get $top least_overlap_mhz]] {5 20 20 20 5}] \
        [tuning_same "overlaps, least at pair 3, MHz" [list {*}[dict get $bottom overlaps] [dict get $bottom least_overlap_mhz]] {20 20 20 5 5}]
} -result {1 1}

test tuning-band-step-order {the least step is found at the top pair and at the bottom pair} -body {
    set top [tuning::band_figures [tuning_bands {{1230 1300} {1140 1250} {1050 1160} {960 1070} {900 980}}]]
    set bottom [tuning::band_figures [tuning_bands {{1230 1340} {1140 1250} {1050 1160} {1000 1070} {900 1020}}]]
    list [tuning_same "steps, least at pair 0, MHz" [list {*}[dict get $top steps] [dict get $top least_step_mhz]] {50 90 90 90 50}] \
        [tuning_same "steps, least at pair 3, MHz" [list {*}[dict get $bottom steps] [dict get $bottom least_step_mhz]] {90 90 90 50 50}]
} -result {1 1}

test tuning-band-no-overlap {an overlap of exactly 0 and one of -1 MHz come out as 0 and -1, not clipped} -body {
    set figures [tuning::band_figures [tuning_bands {{1230 1340} {1160 1250} {1071 1160} {960 1070} {900 980}}]]
    list [tuning_same "overlaps, MHz" [dict get $figures overlaps] {20 0 -1 20}] \
        [tuning_same "least overlap, MHz" [dict get $figures least_overlap_mhz] -1]
} -result {1 1}

test tuning-band-missing {a missing sub-band or edge fails} -body {
    set bands [tuning_bands {{1240 1340} {1150 1255} {1070 1162} {990 1085} {920 1000}}]
    set no_hi $bands
    dict unset no_hi 3 hi
    list [tuning_refusal {tuning::band_figures [dict remove $bands 2]} "tuning: sub-band 2 is missing"] \
        [tuning_refusal {tuning::band_figures $no_hi} "tuning: sub-band 3 has no hi frequency"] \
        [tuning_refusal {tuning::band_figures [dict replace $bands 5 {lo 1 hi 2}]} "tuning: unknown sub-band '5'*"]
} -result {refused refused refused}

test tuning-band-non-number {a frequency that is not a positive number fails} -body {
    set bands [tuning_bands {{1240 1340} {1150 1255} {1070 1162} {990 1085} {920 1000}}]
    list [tuning_refusal {tuning::band_figures [dict set bands 1 lo abc]} "tuning: sub-band 1 lo frequency 'abc' is not a number"] \
        [tuning_refusal {tuning::band_figures [dict set bands 1 lo -1.15e9]} "tuning: sub-band 1 lo frequency -1150000000.0 is not positive"]
} -result {refused refused}

test tuning-band-order {sub-bands out of order fail, naming the sub-band} -body {
    set swapped [tuning_bands {{920 1000} {1150 1255} {1070 1162} {990 1085} {1240 1340}}]
    set high [tuning_bands {{1240 1340} {1150 1255} {1300 1400} {990 1085} {920 1000}}]
    list [tuning_refusal {tuning::band_figures $swapped} "tuning: sub-band 0 lo at 920 MHz is below sub-band 4 lo at 1240 MHz*"] \
        [tuning_refusal {tuning::band_figures $high} "tuning: sub-band 2 hi at 1400 MHz is above sub-band 0 hi at 1340 MHz*"]
} -result {refused refused}

puts "tuning: Kvco slope"

test tuning-kvco-slope {1010 MHz to 1015 MHz over 0.2 V is 25 MHz/V} -body {
    tuning_within "Kvco, MHz/V" [tuning::kvco 1010e6 1015e6 0.2] 25 1e-9
} -result 1

test tuning-kvco-sign {the swapped pair gives -25 MHz/V, sign kept} -body {
    tuning_within "Kvco swapped, MHz/V" [tuning::kvco 1015e6 1010e6 0.2] -25 1e-9
} -result 1

test tuning-kvco-step {a step of 0 V fails} -body {
    tuning_refusal {tuning::kvco 1010e6 1015e6 0} "tuning: control step 0.0 is not positive"
} -result refused

test tuning-kvco-missing {a missing frequency fails} -body {
    list [tuning_refusal {tuning::kvco 1010e6 {} 0.2} "tuning: upper control frequency '' is not a number"] \
        [tuning_refusal {tuning::kvco {} 1015e6 0.2} "tuning: lower control frequency '' is not a number"]
} -result {refused refused}

puts "tuning: drift between the early and late halves"

# A 1 GHz sine over 40 ns at 10 ps; the late half from 20 ns can change frequency or amplitude
set tuning_step_wave {($t < 20e-9 ? 1.0 : $gain) * sin(2 * $pi * ($t < 20e-9 ? 1e9 * $t : 20.0 + $f_late * ($t - 20e-9)) + 0.3)}

proc tuning_drift_wave {f_late gain} {
    tuning_wave [string map [list {$f_late} $f_late {$gain} $gain] $::tuning_step_wave] 40e-9 10e-12
}

test tuning-drift-steady {a steady sine passes with both halves equal within 0.1 %} -body {
    lassign [tuning_drift_wave 1e9 1.0] times values
    set result [tuning::drift $times $values 0 40e-9]
    list [tuning_within "early frequency, Hz" [dict get $result f_early] 1e9 0.1] \
        [tuning_within "late against early frequency, Hz" [dict get $result f_late] [dict get $result f_early] 0.1] \
        [tuning_within "early amplitude, V" [dict get $result a_early] 1.0 0.1] \
        [tuning_within "late against early amplitude, V" [dict get $result a_late] [dict get $result a_early] 0.1]
} -result {1 1 1 1}

test tuning-drift-amplitude {a sine 5 % larger in the late half fails} -body {
    lassign [tuning_drift_wave 1e9 1.05] times values
    tuning_refusal {tuning::drift $times $values 0 40e-9} "tuning: drift, mean peak 1.0000 V in the early half against 1.0500 V in the late half (5.00 % apart*"
} -result refused

test tuning-drift-amplitude-past {a sine 3.1 % larger in the late half is past the 3 % limit} -body {
    lassign [tuning_drift_wave 1e9 1.031] times values
    tuning_refusal {tuning::drift $times $values 0 40e-9} "tuning: drift, mean peak 1.0000 V in the early half against 1.0310 V in the late half (3.10 % apart, limit 3.00 %)"
} -result refused

test tuning-drift-amplitude-inside {a sine 2.9 % larger in the late half is inside the 3 % limit} -body {
    lassign [tuning_drift_wave 1e9 1.029] times values
    set result [tuning::drift $times $values 0 40e-9]
    tuning_within "late against early amplitude, V" [dict get $result a_late] [expr {1.029 * [dict get $result a_early]}] 0.05
} -result 1

test tuning-drift-amplitude-smaller {a sine 3.1 % smaller in the late half is past the 3 % limit} -body {
    lassign [tuning_drift_wave 1e9 0.969] times values
    tuning_refusal {tuning::drift $times $values 0 40e-9} "tuning: drift, mean peak 1.0000 V in the early half against 0.9690 V in the late half (3.10 % apart, limit 3.00 %)"
} -result refused

test tuning-drift-chirp {a chirp whose frequency moves 1 % across the window fails} -body {
    # Sweep 1 GHz to 1.01 GHz linearly, so the half means sit near 0.5 % apart
    lassign [tuning_wave {sin(2 * $pi * (1e9 * $t + 0.5 * 1e7 / 40e-9 * $t * $t) + 0.3)} 40e-9 10e-12] times values
    tuning_refusal {tuning::drift $times $values 0 40e-9} "tuning: drift, frequency * MHz in the early half against * MHz in the late half (0.50 % apart, limit 0.30 %)"
} -result refused

test tuning-drift-inside {a frequency 0.2 % higher in the late half passes and reads 0.2 %} -body {
    lassign [tuning_drift_wave 1.002e9 1.0] times values
    set result [tuning::drift $times $values 0 40e-9]
    list [tuning_within "early frequency, Hz" [dict get $result f_early] 1e9 0.01] \
        [tuning_within "late frequency, Hz" [dict get $result f_late] 1.002e9 0.01]
} -result {1 1}

test tuning-drift-past {a frequency 0.4 % higher in the late half fails} -body {
    lassign [tuning_drift_wave 1.004e9 1.0] times values
    tuning_refusal {tuning::drift $times $values 0 40e-9} "tuning: drift, frequency 1000 MHz in the early half against 1004 MHz in the late half (0.40 % apart, limit 0.30 %)"
} -result refused

test tuning-drift-few-cycles {a half with fewer than 6 rising crossings fails} -body {
    lassign [tuning_wave {sin(2 * $pi * 200e6 * $t + 0.3)} 40e-9 10e-12] times values
    tuning_refusal {tuning::drift $times $values 0 40e-9} "tuning: early half, sizing: 4 rising crossings after 0 s, at least 6 are needed"
} -result refused

cleanupTests
