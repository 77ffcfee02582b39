# Band bench post script

source [file join [file dirname [file normalize [info script]]] tuning.tcl]

namespace eval band {}

# Reads the ac file of one point: frequency with Re(Y), Im(Y), Re(Zb) and Im(Zb)
proc band::read_ac {path} {
    if {![file isfile $path]} {
        error "band: no admittance file $path"
    }
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle
    set freqs {}
    set y_total {}
    set z_branch {}
    set line_number 0
    foreach line $lines {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} { continue }
        if {[llength $fields] != 8} {
            error "band: $path line $line_number has [llength $fields] columns, not 8"
        }
        foreach field $fields {
            if {![regexp $envelope::number $field]} {
                error "band: $path line $line_number holds '$field', which is not a number"
            }
        }
        lassign $fields f0 y_re f1 y_im f2 z_re f3 z_im
        if {$f0 != $f1 || $f0 != $f2 || $f0 != $f3} {
            error "band: $path line $line_number has unequal frequencies"
        }
        lappend freqs [expr {double($f0)}]
        lappend y_total [list $y_re $y_im]
        lappend z_branch [list $z_re $z_im]
    }
    if {[llength $freqs] < 2} {
        error "band: $path holds fewer than two frequencies"
    }
    return [list $freqs $y_total $z_branch]
}

# Measures one point's frequency three ways, refusing a swing that still drifts
proc band::measure_point {folder point} {
    lassign [tuning::settled_point $folder $point] times values zero
    set fft [tuning::fft_frequency $times $values $tuning::settled $tuning::stop]
    set lc [dict get [tuning::lc_frequency {*}[read_ac [file join $folder ac_$point]] $zero] f_hz]
    return [dict create zero $zero fft $fft lc $lc]
}

proc band::main {} {
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        error "band: SIGNOFF_DIR is not set"
    }
    set folder $::env(SIGNOFF_DIR)

    # Measure every point, sub-band n at 2n (bottom) and 2n + 1 (top)
    set bands [dict create]
    set errors {}
    for {set point 0} {$point < 10} {incr point} {
        set band [expr {$point / 2}]
        set end [expr {$point % 2 ? "hi" : "lo"}]
        set figures [measure_point $folder $point]
        dict set bands $band $end [dict get $figures zero]
        foreach way {fft lc} {
            dict lappend errors $way [expr {100.0 * abs([dict get $figures $way] / [dict get $figures zero] - 1)}]
        }
        puts [format "sub-band %d %s: %.2f MHz from crossings, %.2f from the FFT, %.2f from LC" $band $end \
            [expr {[dict get $figures zero] / 1e6}] [expr {[dict get $figures fft] / 1e6}] [expr {[dict get $figures lc] / 1e6}]]
    }
    set result [tuning::band_figures $bands]

    # Print the figures only once every point has been measured
    puts [format "range_pct = %.3f" [dict get $result range_pct]]
    puts [format "fmin_mhz = %.2f" [dict get $result fmin_mhz]]
    puts [format "fmax_mhz = %.2f" [dict get $result fmax_mhz]]
    foreach value [dict get $result overlaps] { puts [format "overlap_mhz = %.2f" $value] }
    foreach value [dict get $result steps] { puts [format "step_mhz = %.2f" $value] }
    foreach value [dict get $errors fft] { puts [format "fft_error_pct = %.3f" $value] }
    foreach value [dict get $errors lc] { puts [format "lc_error_pct = %.3f" $value] }
}

if {[catch band::main message]} {
    puts stderr $message
    exit 1
}
