# Start-up envelope measurement

namespace eval envelope {
    variable least_amplitude 0.01
    variable least_peaks 10
    variable rise 10.0
    variable horizon 100e-9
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
                # Start at the floor and clip the vertex to the largest step beside the sample,
                # because a parabola through a kink can overshoot far
                if {$started || abs($v1) >= $floor} {
                    set started 1
                    lassign [vertex $t0 $v0 $t1 $v1 $t2 $v2] time peak
                    set reach [expr {abs($v1) + max(abs($v1 - $v0), abs($v1 - $v2))}]
                    lappend points $time [expr {min(abs($peak), $reach)}]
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

# Returns the least-squares slope of the envelope points in volts a second
proc envelope::slope {points} {
    set count [expr {[llength $points] / 2}]
    if {$count < 2} { error "envelope: a slope needs two points, $count given" }
    set sum_t 0.0
    set sum_a 0.0
    foreach {time amplitude} $points {
        set sum_t [expr {$sum_t + $time}]
        set sum_a [expr {$sum_a + $amplitude}]
    }
    set mean_t [expr {$sum_t / $count}]
    set mean_a [expr {$sum_a / $count}]
    set sum_tt 0.0
    set sum_ta 0.0
    foreach {time amplitude} $points {
        set sum_tt [expr {$sum_tt + ($time - $mean_t) ** 2}]
        set sum_ta [expr {$sum_ta + ($time - $mean_t) * ($amplitude - $mean_a)}]
    }
    return [expr {$sum_ta / $sum_tt}]
}

# Returns the points from (and including) from up to (and excluding) to
proc envelope::between {points from to} {
    set selected {}
    foreach {time amplitude} $points {
        if {$time >= $from && $time < $to} { lappend selected $time $amplitude }
    }
    return $selected
}

# Measures a waveform and returns a dict of amplitude_v, settle_ns, state and counts.
# A run that has not reached a steady oscillation is a measured result: its
# settle_ns is the run's length and its amplitude_v the least peak of the last window.
proc envelope::measure {times values {window 0.15} {tolerance 0.02} {level 0.9}} {
    variable least_amplitude
    variable least_peaks
    variable rise
    variable horizon
    if {!($window > 0 && $window <= 0.3)} {
        error "envelope: window fraction $window is not between 0 and 0.3"
    }
    if {!($tolerance > 0)} {
        error "envelope: tolerance $tolerance is not positive"
    }
    if {!($level > 0 && $level < 1)} {
        error "envelope: level $level is not between 0 and 1"
    }
    set start [lindex $times 0]
    set stop [lindex $times end]
    if {!($stop > $start)} {
        error "envelope: the waveform spans no time"
    }
    set length [expr {$window * ($stop - $start)}]
    set edge [expr {$stop - $length}]
    set early_edge [expr {$edge - $length}]
    set span [format %.1f [expr {$length * 1e9}]]
    set run_ns [expr {($stop - $start) * 1e9}]

    # Collect every extremum, however small, for the figures at the end of the run
    set all [peaks $times $values 0.0]
    set last [between $all $edge Inf]
    set count [expr {[llength $last] / 2}]
    set result [dict create samples [llength $times] peaks [expr {[llength $all] / 2}] window_peaks $count \
        settle_ns $run_ns drift_pct 0.0]

    # Call a run without a cycle left in its last window dead, unless it swings there
    if {$count < $least_peaks} {
        set swing 0.0
        foreach time $times value $values {
            if {$time >= $edge} { set swing [expr {max($swing, abs($value))}] }
        }
        if {$swing >= $least_amplitude} {
            error "envelope: too few cycles, $count peaks in the last $span ns where $least_peaks are needed"
        }
        return [dict merge $result [dict create state dead amplitude_v $swing least_v $swing greatest_v $swing \
            reason [format "no oscillation, %d peaks and at most %.3g V in the last %s ns" $count $swing $span]]]
    }

    # Sum up the last window
    set amplitudes [lmap {time amplitude} $last { set amplitude }]
    set final [expr {[tcl::mathop::+ {*}$amplitudes] / $count}]
    set least [tcl::mathfunc::min {*}$amplitudes]
    set greatest [tcl::mathfunc::max {*}$amplitudes]
    dict set result least_v $least
    dict set result greatest_v $greatest
    set unsettled [dict merge $result [dict create amplitude_v $least]]

    # Call a run dead when it ends small or never rose well above the kick's response
    if {$final < $least_amplitude} {
        return [dict merge $unsettled [dict create state dead \
            reason [format "no oscillation, mean peak %.3g V in the last %s ns is under %.0f mV" $final $span [expr {$least_amplitude * 1e3}]]]]
    }
    set before [between $all -Inf $early_edge]
    if {[llength $before] == 0} {
        error "envelope: no peak before the last two windows of $span ns"
    }
    set lowest [tcl::mathfunc::min {*}[lmap {time amplitude} $before { set amplitude }]]
    if {$final < $rise * $lowest} {
        return [dict merge $unsettled [dict create state no_startup \
            reason [format "no start-up, mean peak %.4f V in the last %s ns against %.4f V at the lowest before it (under %g times)" \
                $final $span $lowest $rise]]]
    }

    # Refuse a steady state to peaks that spread or an envelope that still slopes
    if {$greatest - $final > $tolerance * $final || $final - $least > $tolerance * $final} {
        return [dict merge $unsettled [dict create state unsteady \
            reason [format "not settled, peaks from %.4f to %.4f V about a mean of %.4f V in the last %s ns (limit %.1f %%)" \
                $least $greatest $final $span [expr {100.0 * $tolerance}]]]]
    }
    set tail [between $all $early_edge Inf]
    set drift [expr {[slope $tail] * $horizon / $final}]
    dict set result drift_pct [expr {100.0 * $drift}]
    dict set unsettled drift_pct [expr {100.0 * $drift}]
    if {abs($drift) > $tolerance} {
        return [dict merge $unsettled [dict create state [expr {$drift > 0 ? "growing" : "dying"}] \
            reason [format "not settled, the envelope over the last %.1f ns would move %.2f %% in %.0f ns (limit %.1f %%)" \
                [expr {2.0 * $length * 1e9}] [expr {100.0 * $drift}] [expr {$horizon * 1e9}] [expr {100.0 * $tolerance}]]]]
    }

    # Time the settling from the floored envelope
    set settle [settle [peaks $times $values] $final $level]
    return [dict merge $result [dict create state settled amplitude_v $final settle_ns [expr {$settle * 1e9}] \
        reason [format "settled, mean peak %.4f V in the last %s ns" $final $span]]]
}

# Reads and measures one waveform file
proc envelope::measure_file {path {window 0.15} {tolerance 0.02} {level 0.9}} {
    lassign [read_wave $path] times values
    return [measure $times $values $window $tolerance $level]
}
