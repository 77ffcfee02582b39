# Frequency from zero crossings

namespace eval sizing {}
if {[info commands envelope::read_wave] eq ""} {
    source [file join [file dirname [info script]] .. benches envelope.tcl]
}

# Frequency in Hz from the rising zero crossings of a differential waveform
# after time from; only rising edges count, so a period is one cycle
proc sizing::crossing_frequency {times values from {least 20}} {
    if {[llength $times] != [llength $values]} {
        return -code error -errorcode {SIZING REFUSED} "sizing: [llength $times] times against [llength $values] values"
    }
    if {![string is double -strict $from] || $from < 0} {
        return -code error -errorcode {SIZING REFUSED} "sizing: start time '$from' is not a time"
    }

    # Interpolate each rising crossing
    set crossings {}
    set previous_time ""
    foreach time $times value $values {
        if {$previous_time ne "" && $time > $from && $previous_value < 0 && $value >= 0} {
            lappend crossings [expr {$previous_time - $previous_value * ($time - $previous_time) / ($value - $previous_value)}]
        }
        set previous_time $time
        set previous_value $value
    }
    set count [llength $crossings]
    if {$count < $least + 1} {
        return -code error -errorcode {SIZING REFUSED} \
            "sizing: $count rising crossings after [format %.3g $from] s, at least [expr {$least + 1}] are needed"
    }
    set span [expr {[lindex $crossings end] - [lindex $crossings 0]}]
    return [expr {($count - 1) / $span}]
}

# The same from an ngspice wrdata file
proc sizing::crossing_frequency_file {path from {least 20}} {
    if {[catch {envelope::read_wave $path} wave]} {
        return -code error -errorcode {SIZING REFUSED} "sizing: $wave"
    }
    return [crossing_frequency {*}$wave $from $least]
}
