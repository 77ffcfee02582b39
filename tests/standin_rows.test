# Sidewall stand-in row tests

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

set standin_dir [file join $::scratch standin_rows]
file delete -force $standin_dir
file mkdir $standin_dir

# Runs the band and start-up benches once a corner on the extracted core
# with each junction's sidewall as its capacitance, and keeps what they print
proc standin_output {corner} {
    global standin_printed
    if {![info exists standin_printed($corner)]} {
        set netlist [file join $::project build extracted vco_core_merged_standin_$corner.spice]
        set standin_printed($corner) [core_sim $netlist {band startup} $corner [file join $::standin_dir $corner]]
    }
    return $standin_printed($corner)
}

puts "running the extracted core with its sidewalls as capacitance"

foreach corner {tt ss ff} {
    test standin-band-$corner "on the stand-in the sub-bands overlap and step apart at $corner, and the frequency agrees with the FFT and the tank" -body {
        row_verdicts [standin_output $corner] {band_overlap band_step fft_agreement lc_agreement} $corner "the stand-in"
    } -result {met met met met}

    test standin-range-$corner "on the stand-in the tuning range is at least 30 % at $corner" -body {
        row_verdicts [standin_output $corner] tuning_range $corner "the stand-in"
    } -result met

    test standin-startup-$corner "on the stand-in the core starts in time, holds 0.6 V and draws at most 6 mA at $corner" -body {
        row_verdicts [standin_output $corner] {amplitude settling core_current} $corner "the stand-in"
    } -result {met met met}
}

cleanupTests
