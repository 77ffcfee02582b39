# Start-up envelope measurement

namespace eval envelope {
    variable least_amplitude 0.01
    variable least_peaks 10
    variable number {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$}
}

# Reads an ngspice wrdata file of one vector and returns {times values}
proc envelope::read_wave {path} {
    variable number
    if {![file isfile $path]} {
        error "envelope: no waveform file $path"
    }
    set handle [open $path r]
    set lines [split [read $handle] "\n"]
    close $handle

    set times {}
    set values {}
    set line_number 0
    set header_allowed 1
    foreach line $lines {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} { continue }

        # Skip a header of vector names, allowed only as the first line
        lassign $fields time value
        if {[llength $fields] != 2 || ![regexp $number $time] || ![regexp $number $value]} {
            if {$header_allowed && [regexp {^[A-Za-z]} $time]} {
                set header_allowed 0
                continue
            }
            error "envelope: $path line $line_number is not a time and a voltage"
        }
        set header_allowed 0

        # Check time order
        if {[llength $times]} {
            set previous [lindex $times end]
            if {$time < $previous} {
                error "envelope: $path line $line_number goes back in time"
            }
            # Drop a repeated time point, which would leave the peak parabola undefined
            if {$time == $previous} { continue }
        }
        lappend times [expr {double($time)}]
        lappend values [expr {double($value)}]
    }
    if {[llength $times] == 0} {
        error "envelope: $path holds no samples"
    }
    return [list $times $values]
}

# Returns the vertex {time value} of the parabola through three samples
proc envelope::vertex {t0 v0 t1 v1 t2 v2} {
    set h1 [expr {$t1 - $t0}]
    set h2 [expr {$t2 - $t1}]
    set d1 [expr {($v1 - $v0) / $h1}]
    set d2 [expr {($v2 - $v1) / $h2}]
    set curvature [expr {($d2 - $d1) / ($t2 - $t0)}]
    set slope [expr {($d1 * $h2 + $d2 * $h1) / ($h1 + $h2)}]
    return [list [expr {$t1 - $slope / (2.0 * $curvature)}] [expr {$v1 - $slope * $slope / (4.0 * $curvature)}]]
}

# Returns the envelope as a flat list of time and |peak|, one pair a half cycle
proc envelope::peaks {times values {floor 0.001}} {
    set points {}
    set started 0
    set index 0
    set t1 ""
    set v1 ""
    foreach t2 $times v2 $values {
        if {$index >= 2} {
            # Take positive maxima and negative minima only
            if {($v1 > $v0 && $v1 >= $v2 && $v1 > 0) || ($v1 < $v0 && $v1 <= $v2 && $v1 < 0)} {
                # Hold the sample to the floor, since a parabola through a kink can overshoot it
                if {$started || abs($v1) >= $floor} {
                    set started 1
                    lassign [vertex $t0 $v0 $t1 $v1 $t2 $v2] time peak
                    lappend points $time [expr {abs($peak)}]
                }
            }
        }
        set t0 $t1
        set v0 $v1
        set t1 $t2
        set v1 $v2
        incr index
    }
    return $points
}

# Returns the first time the envelope reaches level times final
proc envelope::settle {points final {level 0.9}} {
    set target [expr {$level * $final}]
    set last_time ""
    foreach {time amplitude} $points {
        if {$amplitude >= $target} {
            if {$last_time eq ""} { return $time }
            return [expr {$last_time + ($target - $last_amplitude) / ($amplitude - $last_amplitude) * ($time - $last_time)}]
        }
        set last_time $time
        set last_amplitude $amplitude
    }
    error [format "envelope: the envelope never reaches %.4g V" $target]
}

# Measures a waveform and returns a dict of amplitude_v, settle_ns and counts
proc envelope::measure {times values {window 0.15} {tolerance 0.02} {level 0.9}} {
    variable least_amplitude
    variable least_peaks
    if {!($window > 0 && $window <= 0.5)} {
        error "envelope: window fraction $window is not between 0 and 0.5"
    }
    if {!($tolerance > 0)} {
        error "envelope: tolerance $tolerance is not positive"
    }
    if {!($level > 0 && $level < 1)} {
        error "envelope: level $level is not between 0 and 1"
    }
    set points [peaks $times $values]

    # Sum the last window and the one before it
    set stop [lindex $times end]
    set length [expr {$window * ($stop - [lindex $times 0])}]
    set edge [expr {$stop - $length}]
    set early_edge [expr {$edge - $length}]
    set count 0
    set sum 0.0
    set early_count 0
    set early_sum 0.0
    foreach {time amplitude} $points {
        if {$time >= $edge} {
            incr count
            set sum [expr {$sum + $amplitude}]
        } elseif {$time >= $early_edge} {
            incr early_count
            set early_sum [expr {$early_sum + $amplitude}]
        }
    }
    set span [format %.1f [expr {$length * 1e9}]]

    # Check oscillation, cycle count and steady state
    if {$count == 0} {
        error "envelope: no oscillation, no peak in the last $span ns"
    }
    set final [expr {$sum / $count}]
    if {$final < $least_amplitude} {
        error [format "envelope: no oscillation, final amplitude %.2f mV is under %.0f mV" [expr {$final * 1e3}] [expr {$least_amplitude * 1e3}]]
    }
    if {$count < $least_peaks} {
        error "envelope: too few cycles, $count peaks in the last $span ns where $least_peaks are needed"
    }
    if {$early_count == 0} {
        error "envelope: not settled, no peak in the $span ns before the last window"
    }
    set early [expr {$early_sum / $early_count}]
    if {abs($final - $early) > $tolerance * $final} {
        error [format "envelope: not settled, mean peak %.4f V in the last %s ns against %.4f V before it (%.1f %% apart, limit %.1f %%)" \
            $final $span $early [expr {100.0 * abs($final - $early) / $final}] [expr {100.0 * $tolerance}]]
    }

    set settle [settle $points $final $level]
    return [dict create amplitude_v $final settle_ns [expr {$settle * 1e9}] previous_v $early \
        samples [llength $times] peaks [expr {[llength $points] / 2}] window_peaks $count]
}

# Reads and measures one waveform file
proc envelope::measure_file {path {window 0.15} {tolerance 0.02} {level 0.9}} {
    lassign [read_wave $path] times values
    return [measure $times $values $window $tolerance $level]
}
