# Tuning figures

namespace eval tuning {
    variable least_samples 16

    # windows of the 50 ns band and kvco transients: drift and FFT from 20 ns, crossings from 25 ns
    variable settled 20e-9
    variable counted 25e-9
    variable stop 50e-9
}
if {[info commands envelope::read_wave] eq ""} {
    source [file join [file dirname [info script]] envelope.tcl]
}
if {[info commands sizing::crossing_frequency] eq ""} {
    source [file join [file dirname [info script]] .. sizing frequency.tcl]
}

# Returns value as a double, refusing what is not a finite number
proc tuning::number {name value} {
    if {![string is double -strict $value] || !($value > -Inf && $value < Inf)} {
        return -code error "tuning: $name '$value' is not a number"
    }
    return [expr {double($value)}]
}

# Returns value as a double, refusing what is not a positive number
proc tuning::positive {name value} {
    set value [number $name $value]
    if {$value <= 0} {
        return -code error "tuning: $name $value is not positive"
    }
    return $value
}

# Returns {times values} of the samples between from and to, both included
proc tuning::window {times values from to} {
    variable least_samples
    if {[llength $times] != [llength $values]} {
        return -code error "tuning: [llength $times] times against [llength $values] values"
    }
    set from [number "window start" $from]
    set to [number "window end" $to]
    if {$to <= $from} {
        return -code error "tuning: window end $to s is not after its start $from s"
    }

    # Select the samples
    set window_times {}
    set window_values {}
    foreach time $times value $values {
        if {$time >= $from && $time <= $to} {
            lappend window_times $time
            lappend window_values $value
        }
    }
    if {[llength $window_times] < $least_samples} {
        return -code error [format "tuning: %d samples from %.4g s to %.4g s, at least %d are needed" \
            [llength $window_times] $from $to $least_samples]
    }
    return [list $window_times $window_values]
}

# Returns count samples spread evenly from the first time to the last, linearly interpolated
proc tuning::resample {times values count} {
    set start [lindex $times 0]
    set step [expr {([lindex $times end] - $start) / ($count - 1)}]
    set last [expr {[llength $times] - 1}]
    set index 0
    set samples {}
    for {set point 0} {$point < $count} {incr point} {
        set time [expr {$start + $point * $step}]
        while {$index < $last - 1 && [lindex $times $index+1] < $time} {
            incr index
        }
        set t0 [lindex $times $index]
        set t1 [lindex $times $index+1]
        set v0 [lindex $values $index]
        set v1 [lindex $values $index+1]
        lappend samples [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
    }
    return $samples
}

# Returns the DFT magnitudes of bins 0 to N/2 by a radix-2 FFT of N points, a power of two
proc tuning::magnitudes {samples} {
    set count [llength $samples]
    set real [lrepeat $count 0.0]
    set imaginary [lrepeat $count 0.0]

    # Load the samples in bit-reversed order
    set reversed 0
    foreach sample $samples {
        lset real $reversed $sample
        set bit [expr {$count >> 1}]
        while {$bit && ($reversed & $bit)} {
            set reversed [expr {$reversed ^ $bit}]
            set bit [expr {$bit >> 1}]
        }
        set reversed [expr {$reversed | $bit}]
    }

    # Combine pairs of ever longer transforms
    set pi [expr {acos(-1)}]
    for {set size 2} {$size <= $count} {set size [expr {2 * $size}]} {
        set half [expr {$size / 2}]
        for {set offset 0} {$offset < $half} {incr offset} {
            set angle [expr {-2.0 * $pi * $offset / $size}]
            set twiddle_re [expr {cos($angle)}]
            set twiddle_im [expr {sin($angle)}]
            for {set top $offset} {$top < $count} {incr top $size} {
                set bottom [expr {$top + $half}]
                set bottom_re [lindex $real $bottom]
                set bottom_im [lindex $imaginary $bottom]
                set product_re [expr {$twiddle_re * $bottom_re - $twiddle_im * $bottom_im}]
                set product_im [expr {$twiddle_re * $bottom_im + $twiddle_im * $bottom_re}]
                set top_re [lindex $real $top]
                set top_im [lindex $imaginary $top]
                lset real $bottom [expr {$top_re - $product_re}]
                lset imaginary $bottom [expr {$top_im - $product_im}]
                lset real $top [expr {$top_re + $product_re}]
                lset imaginary $top [expr {$top_im + $product_im}]
            }
        }
    }

    # Take magnitudes up to half the points
    set result {}
    for {set bin 0} {$bin <= $count / 2} {incr bin} {
        lappend result [expr {hypot([lindex $real $bin], [lindex $imaginary $bin])}]
    }
    return $result
}

# Returns the frequency in Hz of the largest spectral peak between from and to
proc tuning::fft_frequency {times values from to} {
    lassign [window $times $values $from $to] window_times window_values
    set low [tcl::mathfunc::min {*}$window_values]
    set high [tcl::mathfunc::max {*}$window_values]
    if {$high == $low} {
        return -code error [format "tuning: the waveform is flat at %.4g V from %.4g s to %.4g s" $low $from $to]
    }

    # Resample onto a power of two points
    set count 1
    while {$count < [llength $window_times]} {
        set count [expr {2 * $count}]
    }
    set samples [resample $window_times $window_values $count]
    set step [expr {([lindex $window_times end] - [lindex $window_times 0]) / ($count - 1)}]

    # Remove the mean and apply the periodic Hann window, which the two-bin ratio below assumes
    set mean [expr {[tcl::mathop::+ {*}$samples] / $count}]
    set pi [expr {acos(-1)}]
    set weighted {}
    set index 0
    foreach sample $samples {
        lappend weighted [expr {($sample - $mean) * (0.5 - 0.5 * cos(2.0 * $pi * $index / $count))}]
        incr index
    }
    set spectrum [magnitudes $weighted]

    # Find the largest bin
    set last [expr {$count / 2 - 1}]
    set peak 1
    for {set bin 2} {$bin <= $last} {incr bin} {
        if {[lindex $spectrum $bin] > [lindex $spectrum $peak]} {
            set peak $bin
        }
    }
    set period [expr {$count * $step}]
    if {$peak == 1 || $peak == $last} {
        return -code error [format "tuning: the spectral peak sits at bin %d of %d (%.4g Hz), at the edge of the spectrum" \
            $peak $last [expr {$peak / $period}]]
    }

    # Interpolate with the Hann two-bin ratio
    set centre [lindex $spectrum $peak]
    set above [lindex $spectrum $peak+1]
    set below [lindex $spectrum $peak-1]
    if {$above >= $below} {
        set ratio [expr {$above / $centre}]
        set delta [expr {(2.0 * $ratio - 1.0) / ($ratio + 1.0)}]
    } else {
        set ratio [expr {$below / $centre}]
        set delta [expr {-(2.0 * $ratio - 1.0) / ($ratio + 1.0)}]
    }
    return [expr {($peak + $delta) / $period}]
}

# Reads an ngspice wrdata file and returns the frequency of its spectral peak
proc tuning::fft_frequency_file {path from to} {
    if {[catch {envelope::read_wave $path} wave]} {
        return -code error "tuning: $wave"
    }
    return [fft_frequency {*}$wave $from $to]
}

# Returns {re im} of a complex number given as a two-element list
proc tuning::complex {name value} {
    if {[catch {llength $value} length] || $length != 2} {
        return -code error "tuning: $name '$value' is not a complex number {re im}"
    }
    lassign $value re im
    return [list [number "$name real part" $re] [number "$name imaginary part" $im]]
}

# Returns the tank capacitance, the coil inductance and the LC frequency at f from .ac admittances
proc tuning::lc_frequency {freqs y_total z_branch f} {
    set count [llength $freqs]
    if {[llength $y_total] != $count || [llength $z_branch] != $count} {
        return -code error "tuning: $count frequencies against [llength $y_total] admittances and [llength $z_branch] branch impedances"
    }
    if {$count < 2} {
        return -code error "tuning: $count .ac frequencies, at least 2 are needed"
    }
    set f [positive "frequency" $f]

    # Check the sweep
    set previous ""
    foreach frequency $freqs {
        set frequency [positive ".ac frequency" $frequency]
        if {$previous ne "" && $frequency <= $previous} {
            return -code error "tuning: .ac frequency $frequency Hz does not follow $previous Hz in increasing order"
        }
        set previous $frequency
    }
    set first [lindex $freqs 0]
    set final [lindex $freqs end]
    if {$f < $first || $f > $final} {
        return -code error [format "tuning: %.6g Hz is outside the .ac sweep from %.6g Hz to %.6g Hz" $f $first $final]
    }

    # Find the bracketing points
    set index 0
    while {$index < $count - 2 && [lindex $freqs $index+1] < $f} {
        incr index
    }

    # Remove the branch from the total admittance at both points
    set pi [expr {acos(-1)}]
    set capacitances {}
    set inductances {}
    foreach point [list $index [expr {$index + 1}]] {
        set frequency [lindex $freqs $point]
        lassign [complex "admittance at $frequency Hz" [lindex $y_total $point]] y_re y_im
        lassign [complex "branch impedance at $frequency Hz" [lindex $z_branch $point]] z_re z_im
        set magnitude [expr {$z_re * $z_re + $z_im * $z_im}]
        if {$magnitude == 0} {
            return -code error "tuning: branch impedance at $frequency Hz is zero"
        }
        set rest_im [expr {$y_im + $z_im / $magnitude}]
        lappend capacitances [expr {$rest_im / (2.0 * $pi * $frequency)}]
        lappend inductances [expr {$z_im / (2.0 * $pi * $frequency)}]
    }

    # Interpolate to f
    lassign [lrange $freqs $index $index+1] f0 f1
    set fraction [expr {($f - $f0) / ($f1 - $f0)}]
    lassign $capacitances c0 c1
    lassign $inductances l0 l1
    set c [expr {$c0 + $fraction * ($c1 - $c0)}]
    set l [expr {$l0 + $fraction * ($l1 - $l0)}]
    if {$l <= 0} {
        return -code error [format "tuning: branch inductance at %.6g Hz is %.4g nH, not positive" $f [expr {$l * 1e9}]]
    }
    if {$c <= 0} {
        return -code error [format "tuning: capacitance across the tank at %.6g Hz is %.4g pF, not positive" $f [expr {$c * 1e12}]]
    }
    return [dict create c_f $c l_h $l f_hz [expr {1.0 / (2.0 * $pi * sqrt($l * $c))}]]
}

# Returns the range, overlap and step figures of the five sub-bands
proc tuning::band_figures {bands} {
    if {[catch {dict size $bands}]} {
        return -code error "tuning: sub-bands '$bands' are not a dict"
    }
    foreach band [dict keys $bands] {
        if {$band ni {0 1 2 3 4}} {
            return -code error "tuning: unknown sub-band '$band', the sub-bands are 0 to 4"
        }
    }

    # Read the ten frequencies
    set figures [dict create]
    foreach band {0 1 2 3 4} {
        if {![dict exists $bands $band]} {
            return -code error "tuning: sub-band $band is missing"
        }
        set edges [dict get $bands $band]
        if {[catch {dict size $edges}]} {
            return -code error "tuning: sub-band $band '$edges' is not a dict of lo and hi"
        }
        foreach side {lo hi} {
            if {![dict exists $edges $side]} {
                return -code error "tuning: sub-band $band has no $side frequency"
            }
            set f($band,$side) [positive "sub-band $band $side frequency" [dict get $edges $side]]
        }
    }

    # Check that sub-band 4 holds the bottom and sub-band 0 the top
    set fmin $f(4,lo)
    set fmax $f(0,hi)
    foreach band {0 1 2 3 4} {
        foreach side {lo hi} {
            if {$f($band,$side) < $fmin} {
                return -code error [format "tuning: sub-band %d %s at %.6g MHz is below sub-band 4 lo at %.6g MHz, so the sub-bands are out of order" \
                    $band $side [expr {$f($band,$side) / 1e6}] [expr {$fmin / 1e6}]]
            }
            if {$f($band,$side) > $fmax} {
                return -code error [format "tuning: sub-band %d %s at %.6g MHz is above sub-band 0 hi at %.6g MHz, so the sub-bands are out of order" \
                    $band $side [expr {$f($band,$side) / 1e6}] [expr {$fmax / 1e6}]]
            }
        }
    }

    # Compute overlaps and steps of adjacent pairs
    set overlaps {}
    set steps {}
    foreach band {0 1 2 3} {
        set next [expr {$band + 1}]
        lappend overlaps [expr {($f($next,hi) - $f($band,lo)) / 1e6}]
        lappend steps [expr {($f($band,hi) - $f($next,hi)) / 1e6}]
    }
    return [dict create \
        fmin_mhz [expr {$fmin / 1e6}] \
        fmax_mhz [expr {$fmax / 1e6}] \
        range_pct [expr {200.0 * ($fmax - $fmin) / ($fmax + $fmin)}] \
        overlaps $overlaps \
        steps $steps \
        least_overlap_mhz [tcl::mathfunc::min {*}$overlaps] \
        least_step_mhz [tcl::mathfunc::min {*}$steps]]
}

# Returns the slope in MHz/V between two control voltages step apart, sign kept
proc tuning::kvco {f_minus f_plus step} {
    set f_minus [positive "lower control frequency" $f_minus]
    set f_plus [positive "upper control frequency" $f_plus]
    set step [positive "control step" $step]
    return [expr {($f_plus - $f_minus) / $step / 1e6}]
}

# Returns the positive peaks, each the vertex of a parabola through three samples
proc tuning::positive_peaks {times values} {
    set peaks {}
    set index 0
    set t1 ""
    set v1 ""
    foreach t2 $times v2 $values {
        if {$index >= 2 && $v1 > $v0 && $v1 >= $v2 && $v1 > 0} {
            lappend peaks [lindex [envelope::vertex $t0 $v0 $t1 $v1 $t2 $v2] 1]
        }
        set t0 $t1
        set v0 $v1
        set t1 $t2
        set v1 $v2
        incr index
    }
    return $peaks
}

# Compares frequency and amplitude of the early and late halves of the window
proc tuning::drift {times values from to {tolerance_f 0.003} {tolerance_a 0.03}} {
    set tolerance_f [positive "frequency tolerance" $tolerance_f]
    set tolerance_a [positive "amplitude tolerance" $tolerance_a]
    set from [number "window start" $from]
    set to [number "window end" $to]
    set middle [expr {($from + $to) / 2.0}]

    # Measure each half
    foreach half {early late} start [list $from $middle] stop [list $middle $to] {
        lassign [window $times $values $start $stop] half_times half_values
        if {[catch {sizing::crossing_frequency $half_times $half_values $start 5} frequency]} {
            return -code error "tuning: $half half, $frequency"
        }
        set peaks [positive_peaks $half_times $half_values]
        if {[llength $peaks] == 0} {
            return -code error "tuning: no positive peak in the $half half"
        }
        set result($half,f) $frequency
        set result($half,a) [expr {[tcl::mathop::+ {*}$peaks] / [llength $peaks]}]
    }

    # Compare the halves
    set f_change [expr {abs($result(late,f) - $result(early,f)) / $result(early,f)}]
    if {$f_change > $tolerance_f} {
        return -code error [format "tuning: drift, frequency %.6g MHz in the early half against %.6g MHz in the late half (%.2f %% apart, limit %.2f %%)" \
            [expr {$result(early,f) / 1e6}] [expr {$result(late,f) / 1e6}] [expr {100.0 * $f_change}] [expr {100.0 * $tolerance_f}]]
    }
    set a_change [expr {abs($result(late,a) - $result(early,a)) / $result(early,a)}]
    if {$a_change > $tolerance_a} {
        return -code error [format "tuning: drift, mean peak %.4f V in the early half against %.4f V in the late half (%.2f %% apart, limit %.2f %%)" \
            $result(early,a) $result(late,a) [expr {100.0 * $a_change}] [expr {100.0 * $tolerance_a}]]
    }
    return [dict create f_early $result(early,f) f_late $result(late,f) a_early $result(early,a) a_late $result(late,a)]
}

# Reads wave_POINT of a band or kvco run, refuses a swing that still drifts,
# and returns {times values frequency} with the frequency from the crossings
proc tuning::settled_point {folder point} {
    variable settled
    variable counted
    variable stop
    set wave [envelope::read_wave [file join $folder wave_$point]]
    drift {*}$wave $settled $stop
    return [list {*}$wave [sizing::crossing_frequency {*}$wave $counted 20]]
}
