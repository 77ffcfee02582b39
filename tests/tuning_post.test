# Band and kvco post script tests

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

set post_dir [file join $::scratch tuning_post]
file delete -force $post_dir
file mkdir $post_dir

# Hand-picked sub-band edges in MHz, bottom and top of sub-bands 0 to 4
set post_edges {1200 1400 1120 1260 1050 1170 1000 1100 950 1040}

# Write a sine of f Hz over 50 ns at 20 ps, with the frequency moving by chirp across the run
proc post_wave {path f {chirp 0.0}} {
    set pi [expr {acos(-1)}]
    set handle [open $path w]
    set phase 0.0
    for {set i 0} {$i <= 2500} {incr i} {
        set t [expr {$i * 20e-12}]
        set now [expr {$f * (1 + $chirp * $t / 50e-9)}]
        puts $handle [format "%.6e %.6e" $t [expr {sin($phase + 0.4)}]]
        set phase [expr {$phase + 2 * $pi * $now * 20e-12}]
    }
    close $handle
}

# Write an ac file of an ideal tank whose LC frequency is ratio times f
proc post_ac {path f ratio} {
    set pi [expr {acos(-1)}]
    set l 4.5e-9
    set c [expr {1.0 / ((2 * $pi * $f * $ratio) ** 2 * $l)}]
    set handle [open $path w]
    for {set i 0} {$i <= 100} {incr i} {
        set freq [expr {0.7e9 + $i * 1e7}]
        set w [expr {2 * $pi * $freq}]
        set y_im [expr {$w * $c - 1.0 / ($w * $l)}]
        puts $handle [format "%.8e %.8e %.8e %.8e %.8e %.8e %.8e %.8e" $freq -1e-3 $freq $y_im $freq 0.0 $freq [expr {$w * $l}]]
    }
    close $handle
}

# Fill a run folder for the band bench
proc post_band_folder {name} {
    set folder [file join $::post_dir $name]
    file delete -force $folder
    file mkdir $folder
    foreach edge $::post_edges point {0 1 2 3 4 5 6 7 8 9} {
        post_wave [file join $folder wave_$point] [expr {$edge * 1e6}]
        post_ac [file join $folder ac_$point] [expr {$edge * 1e6}] 1.05
    }
    return $folder
}

# Run a post script on a folder and return {status output}
proc post_run {script folder} {
    set status [catch {exec env SIGNOFF_DIR=$folder tclsh [file join $::project benches $script] 2>@1} output]
    return [list $status $output]
}

# Collect every value printed under a name
proc post_values {output name} {
    set values {}
    foreach {- value} [regexp -all -inline -line "^$name = (\\S+)\$" $output] { lappend values $value }
    return $values
}

proc post_near {values targets tolerance} {
    if {[llength $values] != [llength $targets]} { return "count [llength $values]" }
    foreach value $values target $targets {
        if {abs($value - $target) > $tolerance} { return "$value against $target" }
    }
    return ok
}

puts "tuning post: band bench on hand-picked sub-bands"

set band_folder [post_band_folder good]
set band_run [post_run band_post.tcl $band_folder]

test band-post-range {range, fmin and fmax match the hand values} -body {
    lassign $band_run status output
    # 200 x (1400 - 950) / (1400 + 950) = 38.298 %
    puts "tuning post: range_pct [post_values $output range_pct] against 38.298"
    list $status [post_near [post_values $output range_pct] {38.298} 0.01] \
        [post_near [post_values $output fmin_mhz] {950} 0.05] [post_near [post_values $output fmax_mhz] {1400} 0.05]
} -result {0 ok ok ok}

test band-post-overlap-step {overlaps and steps match the hand values in order} -body {
    lassign $band_run status output
    list [post_near [post_values $output overlap_mhz] {60 50 50 40} 0.05] \
        [post_near [post_values $output step_mhz] {140 90 70 60} 0.05]
} -result {ok ok}

test band-post-cross-checks {a tank 5 % above the crossings reads 5 % and the FFT agrees} -body {
    lassign $band_run status output
    list [post_near [post_values $output lc_error_pct] [lrepeat 10 5.0] 0.01] \
        [post_near [post_values $output fft_error_pct] [lrepeat 10 0.0] 0.05]
} -result {ok ok}

test band-post-missing {a missing waveform fails and prints no figure} -body {
    set folder [post_band_folder missing]
    file delete [file join $folder wave_3]
    lassign [post_run band_post.tcl $folder] status output
    list $status [llength [post_values $output range_pct]] [regexp {no waveform file} $output]
} -result {1 0 1}

test band-post-garbled-ac {a garbled admittance file fails and prints no figure} -body {
    set folder [post_band_folder garbled]
    set handle [open [file join $folder ac_5] a]
    puts $handle "1.8e9 nonsense 1.8e9 0 1.8e9 0 1.8e9 0"
    close $handle
    lassign [post_run band_post.tcl $folder] status output
    list $status [llength [post_values $output range_pct]] [regexp {not a number} $output]
} -result {1 0 1}

test band-post-columns {an admittance file of seven columns fails} -body {
    set folder [post_band_folder columns]
    set handle [open [file join $folder ac_0] w]
    puts $handle "1e9 0 1e9 0 1e9 0 1e9"
    puts $handle "2e9 0 2e9 0 2e9 0 2e9"
    close $handle
    lassign [post_run band_post.tcl $folder] status output
    list $status [regexp {7 columns} $output]
} -result {1 1}

test band-post-drift {a swing whose frequency moves 2 % over the run fails it} -body {
    set folder [post_band_folder drift]
    post_wave [file join $folder wave_8] 950e6 0.02
    lassign [post_run band_post.tcl $folder] status output
    list $status [llength [post_values $output range_pct]] [regexp {drift} $output]
} -result {1 0 1}

test band-post-no-folder {a run without SIGNOFF_DIR fails} -body {
    set status [catch {exec env -u SIGNOFF_DIR tclsh [file join $::project benches band_post.tcl] 2>@1} output]
    list $status [regexp {SIGNOFF_DIR} $output]
} -result {1 1}

puts "tuning post: kvco bench on hand-picked slopes"

# Sub-band n: 1000 + 100 n MHz below mid, 5 + n MHz higher above it, so 25 + 5 n MHz/V
proc post_kvco_folder {name} {
    set folder [file join $::post_dir $name]
    file delete -force $folder
    file mkdir $folder
    for {set band 0} {$band < 5} {incr band} {
        set below [expr {(1000.0 + 100 * $band) * 1e6}]
        post_wave [file join $folder wave_[expr {2 * $band}]] $below
        post_wave [file join $folder wave_[expr {2 * $band + 1}]] [expr {$below + (5 + $band) * 1e6}]
    }
    return $folder
}

test kvco-post-slopes {each sub-band's slope is the hand value} -body {
    lassign [post_run kvco_post.tcl [post_kvco_folder good]] status output
    puts "tuning post: kvco_mhz_per_v [post_values $output kvco_mhz_per_v] against 25 30 35 40 45"
    list $status [post_near [post_values $output kvco_mhz_per_v] {25 30 35 40 45} 0.05]
} -result {0 ok}

test kvco-post-missing {a missing waveform fails and prints no figure} -body {
    set folder [post_kvco_folder missing]
    file delete [file join $folder wave_9]
    lassign [post_run kvco_post.tcl $folder] status output
    list $status [llength [post_values $output kvco_mhz_per_v]]
} -result {1 0}

cleanupTests
