# Junction sidewall tests

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] helpers.tcl]
foreach name {corner_header spice_run} {
    source [file join $::project sizing $name.tcl]
}

# The kit's sidewall capacitance at tt, 36.001 aF per um, and the step that a
# 0.2 V/ns ramp must draw through it
set sidewall_af_per_um 36.001
set ramp_v_per_s 2e8

# Runs one kit junction of the given area (um2) and perimeter (um) at tt and
# returns ngspice's printed values. The junction's cathode is ramped from
# 0.3 V reverse to 0.2 V forward in 2.5 ns, and the current is read before
# and after the sidewall's change of formula at 0.1 V forward.
proc sidewall_run {area perimeter} {
    set deck [list "* junction of $area um2 and $perimeter um at tt" [string trimright [sizing::corner_header tt] \n] \
        "Vk k 0 DC 0.3 AC 1 PWL(0 0.3 2.5n -0.2)" \
        "XD 0 k sky130_fd_pr__diode_pw2nd_05v5 area=$area perim=$perimeter" \
        ".control" "set num_threads=1" "ac lin 1 1g 1g" \
        "let c_ac = -imag(i(vk)) / (2 * pi * 1e9)" "print c_ac" \
        "tran 1p 2.5n" "let current = i(vk)" \
        "meas tran before find current at=1.5n" "meas tran after find current at=2.25n" \
        "meas tran peak max current" ".endc" ".end"]
    set values [sizing::spice_values [sizing::spice_run [join $deck \n]]]
    foreach key {c_ac before after peak} {
        if {![dict exists $values $key]} {
            error "the junction run printed no $key"
        }
    }
    puts [format "junction of %s um2 and %s um: %.4g F at 0.3 V reverse, %.4g A at 0.05 V reverse, %.4g A at 0.1 V forward past the change, %.4g A at most" \
        $area $perimeter [dict get $values c_ac] [dict get $values before] [dict get $values after] [dict get $values peak]]
    return $values
}

# Runs the 10000 um junction once for the tests that read it
proc long_sidewall {} {
    if {![info exists ::long_sidewall]} {
        set ::long_sidewall [sidewall_run 1 10000]
    }
    return $::long_sidewall
}

test sidewall-capacitance {a junction of 10000 um perimeter and 1 um2 holds the kit's 36.001 aF/um at 0.3 V reverse, within 1 %} -body {
    set values [long_sidewall]
    set expected [expr {$::sidewall_af_per_um * 1e-18 * 10000}]
    expr {abs([dict get $values c_ac] / $expected - 1) < 0.01}
} -result 1

test sidewall-ramp-reverse {below 0.1 V forward the ramp draws C dV/dt through the sidewall, within 5 %} -body {
    set values [long_sidewall]
    set expected [expr {$::sidewall_af_per_um * 1e-18 * 10000 * $::ramp_v_per_s}]
    expr {abs([dict get $values before] / $expected - 1) < 0.05}
} -result 1

test sidewall-ramp-forward {past 0.1 V forward the ramp still draws C dV/dt through the sidewall, within 10 %} -body {
    # ngspice 45 builds the sidewall charge past FCS x PHP from the bottom
    # junction's F1, so the charge steps there and the current jumps
    set values [long_sidewall]
    set expected [expr {$::sidewall_af_per_um * 1e-18 * 10000 * $::ramp_v_per_s}]
    expr {abs([dict get $values after] / $expected - 1) < 0.1 && abs([dict get $values peak]) < 10 * $expected}
} -result 1

test bottom-ramp-forward {a junction of 7056 um2 and 1 um perimeter draws a smooth current through 0.1 V forward, its peak under twice its current at 0.05 V reverse} -body {
    set values [sidewall_run 7056 1]
    set before [dict get $values before]
    expr {$before > 0 && [dict get $values peak] < 2 * $before}
} -result 1

cleanupTests
