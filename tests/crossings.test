# Extracted core at the crossings

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] helpers.tcl]
foreach name {corner_header spice_run study_procedures frequency} {
    source [file join $::project sizing $name.tcl]
}

set crossings_dir [file join $::scratch crossings]
file delete -force $crossings_dir
file mkdir $crossings_dir

# Take the simulator options of the core's sign-off
set handle [open [file join $::project signoff vco.toml]]
set crossing_options [regexp -inline -line {^options = "([^"]*)"$} [read $handle]]
close $handle
if {[llength $crossing_options] != 2} {
    error "crossings: signoff/vco.toml has no options line"
}
set crossing_options [lindex $crossing_options 1]

# Gives the start-up run's frequency in MHz over its last 30 ns, for one
# corner, sub-band and control point, on the merged extracted core with each
# junction's sidewall as its capacitance. On the kit's sidewall ngspice stops
# at vctrl_lo.
proc crossing_mhz {corner band point} {
    set bench [sizing::bench_netlist [file join $::project benches startup.sp]]
    set locked [sizing::locked_corner [file join $::project signoff vco.limits.toml] $corner]
    set vctrl [dict get $locked params [expr {$point eq "lo" ? "vctrl_lo" : "vctrl_hi"}]]
    set includes [list [file join $::project build models coil.spice] [file join $::project build extracted vco_core_merged_standin.spice]]
    set folder [file join $::crossings_dir ${corner}_${band}_$point]
    file mkdir $folder
    set handle [open [file join $folder run.sp] w]
    puts -nonewline $handle [sizing::study_deck $bench $locked $band $vctrl $includes $::crossing_options]
    close $handle
    set status [catch {exec sh -c {cd "$1" && ngspice -b run.sp > run.log 2>&1} sh $folder} message]
    set reason [sizing::run_failure $folder [expr {$status ? 1 : 0}]]
    if {$reason ne ""} {
        error "crossing $corner sub-band $band $point: $reason"
    }
    set f [expr {[sizing::crossing_frequency_file [file join $folder wave.txt] [expr {[dict get $bench stop] - 30e-9}]] / 1e6}]
    puts [format "crossing %s sub-band %d at vctrl_%s: %.1f MHz" $corner $band $point $f]
    return $f
}

# Gives the tuning range in percent from sub-band 4 at vctrl_lo to sub-band 0 at vctrl_hi
proc crossing_range {corner} {
    set fmin [crossing_mhz $corner 4 lo]
    set fmax [crossing_mhz $corner 0 hi]
    set range [expr {100.0 * ($fmax - $fmin) / (($fmax + $fmin) / 2.0)}]
    puts [format "crossing %s: range %.2f %% (at least 30)" $corner $range]
    return $range
}

test crossing-ss-low-range {at ss with low passives the extracted core's tuning range is at least 30 %} -body {
    expr {[crossing_range ss_low] >= 30}
} -result 1

test crossing-ff-hot-range {at ff and 85 C on the 3 V supply the extracted core's tuning range is at least 30 %} -body {
    expr {[crossing_range ff_hot] >= 30}
} -result 1

cleanupTests
