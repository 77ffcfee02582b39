# Start-up bench post script

source [file join [file dirname [file normalize [info script]]] envelope.tcl]

proc main {} {
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        error "startup post: SIGNOFF_DIR is not set"
    }
    set folder $::env(SIGNOFF_DIR)
    if {![file isdirectory $folder]} {
        error "startup post: no run folder $folder"
    }
    set paths [lsort [glob -nocomplain -types f -directory $folder wave_*.txt]]
    if {[llength $paths] == 0} {
        error "startup post: no wave_*.txt file in $folder"
    }

    # Measure every configuration; a core that has not settled still prints its figures
    set failed 0
    foreach path $paths {
        regexp {^wave_(.*)\.txt$} [file tail $path] - label
        if {[catch {envelope::measure_file $path} result]} {
            puts stderr "$label: $result"
            incr failed
            continue
        }
        puts [format "%s: %s (state %s, %d samples, %d peaks, envelope drift %.2f %% in %.0f ns)" \
            $label [dict get $result reason] [dict get $result state] [dict get $result samples] \
            [dict get $result peaks] [dict get $result drift_pct] [expr {$envelope::horizon * 1e9}]]
        puts [format "amplitude_v = %.3f" [dict get $result amplitude_v]]
        puts [format "settle_ns = %.1f" [dict get $result settle_ns]]
    }
    if {$failed} {
        error "startup post: $failed of [llength $paths] wave files failed"
    }
}

if {[catch main message]} {
    puts stderr $message
    exit 1
}
