# Coil pi model writer

set project [file normalize [file join [file dirname [info script]] ..]]
source [file join $project sizing coil_l.tcl]
source [file join $project sizing coil_r.tcl]

proc refuse {message} {
    puts stderr "coil_model: $message"
    exit 1
}

# Read the options
# The geometry has no defaults, so that the Makefile's COIL line alone sets the coil.
set geometry_options {-turns -outer -width -spacing -shunt}
set options [dict create -name coil -output [file join $project build models coil.spice]]
set known [concat $geometry_options [dict keys $options]]
if {[llength $argv] % 2} { refuse "options come in pairs: [join $known {, }]" }
foreach {key value} $argv {
    if {$key ni $known} { refuse "unknown option '$key' (known: [join $known {, }])" }
    dict set options $key $value
}
foreach key $geometry_options {
    if {![dict exists $options $key]} { refuse "no $key given, the geometry needs [join $geometry_options {, }]" }
}
dict with options {}
set name ${-name}
if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} { refuse "subcircuit name '$name' is not a plain name" }
set geometry [list ${-turns} ${-outer} ${-width} ${-spacing}]

# Size the series branch at nominal and 27 C
set low 948e6
set high 1396e6
if {[catch {
    set inductance [sizing::coil_l {*}$geometry]
    set dc [sizing::coil_r {*}$geometry $low nom 27 -shunt ${-shunt}]
    set first [dict get $dc r_ac]
    set second [dict get [sizing::coil_r {*}$geometry $high nom 27 -shunt ${-shunt}] r_ac]
    set middle [dict get [sizing::coil_r {*}$geometry 1172e6 nom 27 -shunt ${-shunt}] r_ac]
} message]} {
    puts stderr $message
    exit 1
}
set r_dc [dict get $dc r_dc]

# Fit the ladder R2 || L2 to the excess resistance at both band edges
set pi [expr {acos(-1)}]
set excess_low [expr {$first - $r_dc}]
set excess_high [expr {$second - $r_dc}]
set slope [expr {$excess_low / $low ** 2 - $excess_high / $high ** 2}]
if {$excess_low <= 0 || $excess_high <= $excess_low || $slope <= 0} {
    refuse "cannot fit the ladder to excess resistances $excess_low and $excess_high ohm"
}
set corner [expr {sqrt(($excess_high - $excess_low) / $slope)}]
set r_ladder [expr {$excess_low * ($corner ** 2 + $low ** 2) / $low ** 2}]
set l_ladder [expr {$r_ladder / (2 * $pi * $corner)}]
if {$l_ladder >= $inductance} { refuse "ladder inductance [expr {$l_ladder * 1e9}] nH exceeds the coil's" }

# Check the fit against coil_r
proc ladder_re {r_dc r_ladder l_ladder freq} {
    set x [expr {2 * acos(-1) * $freq * $l_ladder / $r_ladder}]
    return [expr {$r_dc + $r_ladder * $x * $x / (1 + $x * $x)}]
}
set fit_error 0.0
foreach freq [list $low $high] target [list $first $second] {
    set miss [expr {abs([ladder_re $r_dc $r_ladder $l_ladder $freq] / $target - 1) * 100}]
    set fit_error [expr {max($fit_error, $miss)}]
}
set middle_error [expr {([ladder_re $r_dc $r_ladder $l_ladder 1172e6] / $middle - 1) * 100}]

# Write resistances at tnom, scaled by the kit's res corner
set heat [dict get [dict get $dc scale] temp]
set magic [dict get $dc magic]
set nominal [dict get $dc kit_nominal]
set m5 "sw_sky130_fd_pr__res_generic_m5_rs / [dict get $nominal met5]"
set m4 "sw_sky130_fd_pr__res_generic_m4_rs / [dict get $nominal met4]"
set v4 "sw_rcvia4 / [dict get $nominal via4]"
set squares5 [format %.4f [dict get $dc squares_met5]]
if {${-shunt}} {
    set winding "$squares5 / (1 / ([dict get $magic met5] * $m5) + 1 / ([dict get $magic met4] * $m4))"
    set winding_nominal [expr {1.0 / (1.0 / [dict get $magic met5] + 1.0 / [dict get $magic met4])}]
    set metal "met5 with a met4 shunt"
} else {
    set winding "$squares5 * [dict get $magic met5] * $m5"
    set winding_nominal [dict get $magic met5]
    set metal "met5"
}
set cross [format "%.4f * [dict get $magic met4] * %s" [dict get $dc squares_met4] $m4]
set via_ohm [expr {[dict get $dc vias] ? [dict get $magic via4] * 2 * (${-turns} - 1) / [dict get $dc cuts_per_landing] : 0}]
set vias [format "%.6f * %s" $via_ohm $v4]
set ladder [format "%.6e * %s" [expr {$r_ladder / $heat / ($winding_nominal * $squares5)}] $winding]

# Read Magic's capacitance coefficients for the nominal style
set path [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.tech]
set handle [open $path r]
set text [read $handle]
close $handle
set section ""
set nominal_block 1
set caps [dict create]
foreach line [split $text "\n"] {
    set line [string trim $line]
    if {$section eq ""} {
        if {$line eq "extract"} { set section extract; set nominal_block 1 }
        continue
    }
    if {$line eq "end"} { break }
    if {[regexp {^variants\s+(\S+)} $line - list]} {
        set nominal_block [expr {$list eq "*" || "()" in [split $list ,]}]
        continue
    }
    if {!$nominal_block} { continue }
    foreach layer {allm5 allm4} {
        if {[regexp "^defaultareacap\\s+$layer\\s+\\S+\\s+(\\S+)\$" $line - value]} { dict set caps $layer area $value }
        if {[regexp "^defaultperimeter\\s+$layer\\s+\\S+\\s+(\\S+)\$" $line - value]} { dict set caps $layer perimeter $value }
        if {[regexp "^defaultsidewall\\s+$layer\\s+\\S+\\s+(\\S+)\\s+(\\S+)" $line - value offset]} {
            dict set caps $layer sidewall $value
            dict set caps $layer offset $offset
        }
    }
}
foreach layer {allm5 allm4} {
    foreach key {area perimeter sidewall offset} {
        if {![dict exists $caps $layer $key]} { refuse "no $key coefficient for $layer in $path" }
    }
}

# Sum substrate and inter-winding capacitance
set turns [expr {int(${-turns})}]
set width ${-width}
set spacing ${-spacing}
set pitch [expr {$width + $spacing}]
set side [expr {8 * tan($pi / 8)}]
set inner [expr {${-outer} - 2 * $turns * $width - 2 * ($turns - 1) * $spacing}]
set area 0.0
for {set turn 0} {$turn < $turns} {incr turn} {
    set area [expr {$area + $side * (${-outer} - $width - 2 * $turn * $pitch) * $width}]
}
set edge [expr {$side * (${-outer} + $inner)}]
set bottom [expr {${-shunt} ? "allm4" : "allm5"}]
set c_substrate [expr {($area * [dict get $caps $bottom area] + $edge * [dict get $caps $bottom perimeter]) * 1e-18}]

# Weight each gap by the voltage between its turns, (n - k) / n of the port voltage
set c_between 0.0
set layers [expr {${-shunt} ? {allm5 allm4} : {allm5}}]
for {set turn 1} {$turn < $turns} {incr turn} {
    set facing [expr {$side * (${-outer} - $width - 2 * ($turn - 1) * $pitch - $pitch)}]
    set share [expr {(($turns - $turn) / double($turns)) ** 2}]
    foreach layer $layers {
        set c_between [expr {$c_between + $share * [dict get $caps $layer sidewall] * $facing \
            / ($spacing + [dict get $caps $layer offset]) * 1e-18}]
    }
}

# Write the subcircuit
set l_main [expr {$inductance - $l_ladder}]
file mkdir [file dirname ${-output}]
set handle [open ${-output} w]
puts $handle "* $name: symmetric octagonal coil, ${-turns} turns, outer ${-outer} um, width $width um, spacing $spacing um, $metal"
puts $handle "* Generated by models/coil_model.tcl. This is the library's own pi model and it is not measured."
puts $handle "* Resistors follow the kit's res corner, so the kit's parameters_res file must come first."
puts $handle "* L [format %.4f [expr {$inductance * 1e9}]] nH, R_dc [format %.4f $r_dc] ohm and R_ac [format %.4f $first] ohm at 948 MHz, nominal and 27 C"
puts $handle "* The series branch is a subcircuit of its own, so that a bench can measure it alone."
puts $handle ".model ${name}_metal r (tc1=3.5e-3 tnom=30)"
puts $handle ".subckt ${name}_branch p1 p2"
puts $handle "rdc p1 n1 ${name}_metal r=\{$winding + $cross + $vias\}"
puts $handle [format "lmain n1 n2 %.6e" $l_main]
puts $handle "rladder n2 p2 ${name}_metal r=\{$ladder\}"
puts $handle [format "lladder n2 p2 %.6e" $l_ladder]
puts $handle ".ends ${name}_branch"
puts $handle ".subckt $name p1 p2"
puts $handle "xbranch p1 p2 ${name}_branch"
puts $handle [format "cport1 p1 0 %.6e" [expr {$c_substrate / 2}]]
puts $handle [format "cport2 p2 0 %.6e" [expr {$c_substrate / 2}]]
if {$c_between > 0} { puts $handle [format "cwinding p1 p2 %.6e" $c_between] }
puts $handle ".ends $name"
close $handle

# Print the figures
puts "wrote ${-output}"
puts [format "l_nh = %.4f" [expr {$inductance * 1e9}]]
puts [format "r_dc_ohm = %.4f" $r_dc]
puts [format "r_ac_948_ohm = %.4f" $first]
puts [format "r_ac_1396_ohm = %.4f" $second]
puts [format "ladder_r_ohm = %.4f" $r_ladder]
puts [format "ladder_l_nh = %.4f" [expr {$l_ladder * 1e9}]]
puts [format "ladder_corner_mhz = %.1f" [expr {$corner / 1e6}]]
puts [format "fit_error_pct = %.3f" $fit_error]
puts [format "fit_error_1172_pct = %.3f" $middle_error]
puts [format "c_area_af_per_um2 = %.2f" [dict get $caps $bottom area]]
puts [format "c_edge_af_per_um = %.2f" [dict get $caps $bottom perimeter]]
puts [format "c_port_ff = %.2f" [expr {$c_substrate / 2 * 1e15}]]
puts [format "c_between_ff = %.2f" [expr {$c_between * 1e15}]]
