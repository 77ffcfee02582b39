# Band and kvco post script tests

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] helpers.tcl]
foreach name {corner_header spice_run} {
    source [file join $::project sizing $name.tcl]
}
source [file join $::project benches kvco_post.tcl]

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

# Write a control voltage held at volts from 0 to stop s at 20 ps
proc post_control {path volts {stop 50e-9}} {
    set handle [open $path w]
    for {set i 0} {$i * 20e-12 <= $stop * (1 + 1e-9)} {incr i} {
        puts $handle [format "%.6e %.9e" [expr {$i * 20e-12}] $volts]
    }
    close $handle
}

# Sub-band n: 1000 + 100 n MHz at 1.65 V - step and (25 + 5 n) MHz/V above it, so
# the slopes are 25 to 45 MHz/V whatever the step; swap puts the upper point first
proc post_kvco_folder {name {step 0.1} {swap 0}} {
    set folder [file join $::post_dir $name]
    file delete -force $folder
    file mkdir $folder
    for {set band 0} {$band < 5} {incr band} {
        set below [expr {(1000.0 + 100 * $band) * 1e6}]
        set above [expr {$below + (25 + 5 * $band) * 2 * $step * 1e6}]
        set points [list [expr {2 * $band}] [expr {2 * $band + 1}]]
        if {$swap} { set points [lreverse $points] }
        lassign $points low high
        post_wave [file join $folder wave_$low] $below
        post_control [file join $folder vctrl_$low] [expr {1.65 - $step}]
        post_wave [file join $folder wave_$high] $above
        post_control [file join $folder vctrl_$high] [expr {1.65 + $step}]
    }
    return $folder
}

test kvco-post-slopes {each sub-band's slope is the hand value} -body {
    lassign [post_run kvco_post.tcl [post_kvco_folder good]] status output
    puts "tuning post: kvco_mhz_per_v [post_values $output kvco_mhz_per_v] against 25 30 35 40 45"
    list $status [post_near [post_values $output kvco_mhz_per_v] {25 30 35 40 45} 0.05] \
        [regexp -line {^sub-band 4: 1400.00 MHz at 1.5500 V and 1409.00 MHz at 1.7500 V$} $output]
} -result {0 ok 1}

test kvco-post-step {a run at 0.05 V about mid-control gives the same slopes, the step read from the run} -body {
    lassign [post_run kvco_post.tcl [post_kvco_folder half 0.05]] status output
    puts "tuning post: at 0.05 V, kvco_mhz_per_v [post_values $output kvco_mhz_per_v]"
    list $status [post_near [post_values $output kvco_mhz_per_v] {25 30 35 40 45} 0.05]
} -result {0 ok}

test kvco-post-order {a run with the upper point first gives the same slopes} -body {
    lassign [post_run kvco_post.tcl [post_kvco_folder swapped 0.1 1]] status output
    list $status [post_near [post_values $output kvco_mhz_per_v] {25 30 35 40 45} 0.05]
} -result {0 ok}

test kvco-post-missing {a missing waveform fails and prints no figure} -body {
    set folder [post_kvco_folder missing]
    file delete [file join $folder wave_9]
    lassign [post_run kvco_post.tcl $folder] status output
    list $status [llength [post_values $output kvco_mhz_per_v]]
} -result {1 0}

test kvco-post-missing-control {a missing control voltage fails and prints no figure} -body {
    set folder [post_kvco_folder missing_control]
    file delete [file join $folder vctrl_4]
    lassign [post_run kvco_post.tcl $folder] status output
    list $status [llength [post_values $output kvco_mhz_per_v]] [regexp {no waveform file \S+vctrl_4} $output]
} -result {1 0 1}

test kvco-post-garbled-control {a garbled control voltage fails and prints no figure} -body {
    set folder [post_kvco_folder garbled_control]
    set handle [open [file join $folder vctrl_7] a]
    puts $handle "5.1e-08 1.7x5"
    close $handle
    lassign [post_run kvco_post.tcl $folder] status output
    list $status [llength [post_values $output kvco_mhz_per_v]] [regexp {vctrl_7 line \d+ is not a time and a voltage} $output]
} -result {1 0 1}

test kvco-post-short-control {a control voltage that ends before the crossings window fails} -body {
    set folder [post_kvco_folder short_control]
    post_control [file join $folder vctrl_2] 1.55 20e-9
    lassign [post_run kvco_post.tcl $folder] status output
    list $status [llength [post_values $output kvco_mhz_per_v]] [regexp {control voltage file \S+vctrl_2, tuning: 0 samples} $output]
} -result {1 0 1}

test kvco-post-no-step {both points at one control voltage fail, and 1 uV apart they pass} -body {
    set folder [post_kvco_folder no_step]
    post_control [file join $folder vctrl_5] 1.55
    lassign [post_run kvco_post.tcl $folder] status output
    set equal [list $status [llength [post_values $output kvco_mhz_per_v]] [regexp {sub-band 2 runs both points at 1.550000 V} $output]]
    post_control [file join $folder vctrl_5] 1.550001
    lassign [post_run kvco_post.tcl $folder] status output
    list {*}$equal $status [llength [post_values $output kvco_mhz_per_v]]
} -result {1 0 1 0 5}

# Write the bench deck as signoff assembles it at tt, with the given step and points
proc post_kvco_deck {name step points} {
    set handle [open [file join $::project benches kvco.sp] r]
    set bench [read $handle]
    close $handle
    if {[regsub -all -line {^\.param step = \S+$} $bench ".param step = $step" bench] != 1} {
        error "kvco.sp holds no single '.param step' line"
    }
    if {[regsub -all -line {^(\s*foreach point) .*$} $bench "\\1 $points" bench] != 1} {
        error "kvco.sp holds no single 'foreach point' line"
    }

    # Take the corner's parameters from the specification
    set handle [open [file join $::project signoff vco.limits.toml] r]
    set limits [read $handle]
    close $handle
    if {![regexp {name = "tt"\n(?:[^\[\n]*\n)*?params = \{([^\}]*)\}} $limits - params]} {
        error "vco.limits.toml has no parameters for tt"
    }
    set lines [list "* kvco at tt, step $step V" [sizing::corner_header tt]]
    foreach pair [split $params ,] {
        lassign [split $pair =] key value
        lappend lines ".param [string trim $key]=[string trim $value]"
    }
    lappend lines ".include [file join $::project build models coil.spice]" \
        ".include [file join $::project cells vco_core.spice]" \
        [join [lrange [split $bench \n] 1 end] \n]

    set folder [file join $::post_dir $name]
    file delete -force $folder
    file mkdir $folder
    set handle [open [file join $folder run.sp] w]
    puts $handle [join $lines \n]
    close $handle
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa"
    close $handle
    return $folder
}

# Runs ngspice in every folder at once and refuses a run that reported an error
proc post_spice {folders} {
    set pipes {}
    foreach folder $folders {
        lappend pipes [open |[list sh -c {cd "$1" && SPICE_USERINIT_DIR="$1" exec ngspice -b run.sp > run.log 2>&1} sh $folder] r]
    }
    set failures {}
    foreach pipe $pipes folder $folders {
        read $pipe
        if {[catch {close $pipe} message]} {
            lappend failures "$folder: ngspice failed, $message"
            continue
        }
        set handle [open [file join $folder run.log] r]
        set log [read $handle]
        close $handle
        set bad [lsearch -all -inline -regexp [split $log \n] $::sizing::error_pattern]
        if {[llength $bad]} { lappend failures "$folder: ngspice reported '[string trim [lindex $bad 0]]'" }
    }
    if {[llength $failures]} { error [join $failures \n] }
}

# Run sub-bands 0 and 4 only, which keeps the test near 15 s
puts "tuning post: kvco deck in ngspice at tt, sub-bands 0 and 4, 0.1 V and 0.05 V about mid-control"

test kvco-post-spice-step {the deck run at 0.05 V gives the Kvco of the run at 0.1 V within 1 %} -body {
    set folders [list [post_kvco_deck spice_full 0.1 {0 1 8 9}] [post_kvco_deck spice_half 0.05 {0 1 8 9}]]
    set start [clock milliseconds]
    post_spice $folders
    puts "tuning post: two ngspice runs in [expr {([clock milliseconds] - $start) / 1000.0}] s"
    set result {}
    foreach folder $folders step {0.1 0.05} {
        lassign [kvco::measure $folder {0 4}] slopes($step) lines
        foreach line $lines { puts "tuning post: at $step V, $line" }
    }
    foreach band {0 4} full $slopes(0.1) half $slopes(0.05) {
        set change [expr {100.0 * ($half / $full - 1)}]
        puts [format "tuning post: sub-band %d, %.3f MHz/V at 0.1 V and %.3f MHz/V at 0.05 V, %+.3f %%" $band $full $half $change]
        lappend result [expr {abs($change) < 1.0}]
    }
    set result
} -result {1 1}

cleanupTests
