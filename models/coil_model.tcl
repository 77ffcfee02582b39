# Coil pi model writer

set project [file normalize [file join [file dirname [info script]] ..]]
source [file join $project sizing coil_l.tcl]
source [file join $project sizing coil_r.tcl]

proc refuse {message} {
    puts stderr "coil_model: [lindex [split $message \n] 0]"
    exit 1
}

# Read the options
# The geometry has no defaults, so that the Makefile's COIL line alone sets the coil.
set geometry_options {-style -turns -radius -width -spacing -shunt}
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
if {${-shunt} ni {0 1}} { refuse "-shunt '${-shunt}' must be 0 or 1" }

# Draw the coil as the generator does, without Magic
if {[catch {sizing::coil_drawing ${-style} ${-turns} ${-radius} ${-width} ${-spacing} ${-shunt}} drawing]} {
    refuse $drawing
}
set path [dict get $drawing path]

# Size the series branch from the drawn centre line
# R_dc is taken at tnom with no temperature term, and the band edges at 27 C.
set low 948e6
set high 1396e6
if {[catch {
    set inductance [sizing::coil_l ${-turns} [expr {2 * ${-radius}}] ${-width} ${-spacing}]
    set dc [sizing::coil_r_drawn $drawing $low nom 30]
    set edge_low [sizing::coil_r_drawn $drawing $low nom 27]
    set first [dict get $edge_low r_ac]
    set second [dict get [sizing::coil_r_drawn $drawing $high nom 27] r_ac]
    set middle [dict get [sizing::coil_r_drawn $drawing 1172e6 nom 27] r_ac]
    set cut_line [sizing::coil_pieces $drawing 0.5]
} message]} {
    refuse $message
}
set r_nominal [dict get $dc r_dc]
set r_dc [dict get $edge_low r_dc]
set heat [dict get [dict get $edge_low scale] temp]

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

# Check the fit against the drawn resistance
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

# Write resistances at tnom, each layer's share scaled by the kit's res corner
# The shares are the DC loss in each layer, so the sum is exact at nominal and
# right to first order where the corners move the layers apart.
set nominal [dict get $dc kit_nominal]
set m5 "sw_sky130_fd_pr__res_generic_m5_rs / [dict get $nominal met5]"
set m4 "sw_sky130_fd_pr__res_generic_m4_rs / [dict get $nominal met4]"
set v4 "sw_rcvia4 / [dict get $nominal via4]"
set share5 [dict get $dc r_met5]
set share4 [dict get $dc r_met4]
set share_via [dict get $dc r_via4]
set metals [format "%.6f * %s + %.6f * %s" $share5 $m5 $share4 $m4]
set series [format "%s + %.6f * %s" $metals $share_via $v4]
set ladder [format "%.6e * (%s)" [expr {$r_ladder / $heat / ($share5 + $share4)}] $metals]
set metal [expr {${-shunt} ? "met5 with a met4 shunt" : "met5"}]

# Read Magic's capacitance coefficients for the nominal style
set tech [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.tech]
if {[catch {set handle [open $tech r]; set text [read $handle]; close $handle}]} { refuse "cannot read $tech" }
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
    if {[regexp {^defaultoverlap\s+allm5\s+\S+\s+allm4\s+\S+\s+(\S+)$} $line - value]} { dict set caps allm5 over_allm4 $value }
}
foreach layer {allm5 allm4} {
    foreach key {area perimeter sidewall offset} {
        if {![dict exists $caps $layer $key]} { refuse "no $key coefficient for $layer in $tech" }
    }
}
if {![dict exists $caps allm5 over_allm4]} { refuse "no overlap coefficient of allm5 over allm4 in $tech" }

# Sum the area to substrate piece by piece, on met4 wherever met4 lies under the piece
set width ${-width}
set area 0.0
foreach piece [dict get $cut_line pieces] {
    set layer [expr {[dict get $piece met4] ? "allm4" : "allm5"}]
    set area [expr {$area + [dict get $piece length] * $width * [dict get $caps $layer area]}]
    set segment [dict get $piece segment]
    if {$layer eq "allm4"} {
        set under($segment) [expr {[info exists under($segment)] ? $under($segment) + [dict get $piece length] : [dict get $piece length]}]
    }
}

# List each segment's direction, length, track width and place along the coil
set segments [dict get $path segments]
set total [expr {[dict get $path length metal5] + [dict get $path length metal4]}]
set offset [dict get $path diagonal_offset]
set lines {}
set walked 0.0
foreach segment $segments {
    lassign $segment layer x0 y0 x1 y1
    set length [expr {hypot($x1 - $x0, $y1 - $y0)}]
    set ux [expr {($x1 - $x0) / $length}]
    set uy [expr {($y1 - $y0) / $length}]
    set diagonal [expr {abs($ux) > 1e-6 && abs($uy) > 1e-6}]
    set track [expr {$diagonal ? sqrt(2.0) * $offset : $width}]
    lappend lines [dict create layer $layer x $x0 y $y0 ux $ux uy $uy length $length track $track start $walked]
    set walked [expr {$walked + $length}]
}

# Returns the share of the port voltage at a distance along a segment
proc place {line along total} {
    return [expr {([dict get $line start] + $along) / $total}]
}

# Sum the sidewall coupling of every facing pair of parallel segments
# Weight each pair by the square of the port voltage between them, taken as
# falling evenly along the centre line.
set c_between 0.0
set facing [lrepeat [llength $lines] 0.0]
set count [llength $lines]
for {set i 0} {$i < $count} {incr i} {
    set a [lindex $lines $i]
    for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
        set b [lindex $lines $j]
        if {[dict get $a layer] ne [dict get $b layer]} { continue }
        set ux [dict get $a ux]
        set uy [dict get $a uy]
        set turn [expr {$ux * [dict get $b ux] + $uy * [dict get $b uy]}]
        if {abs(abs($turn) - 1) > 1e-6} { continue }

        # Measure the gap across and the overlap along
        set dx [expr {[dict get $b x] - [dict get $a x]}]
        set dy [expr {[dict get $b y] - [dict get $a y]}]
        set across [expr {abs($dx * $uy - $dy * $ux)}]
        set gap [expr {$across - [dict get $a track]}]
        if {$gap <= 1e-6 || $gap >= $width} { continue }
        set b0 [expr {$dx * $ux + $dy * $uy}]
        set b1 [expr {$b0 + $turn * [dict get $b length]}]
        set from [expr {max(0.0, min($b0, $b1))}]
        set to [expr {min([dict get $a length], max($b0, $b1))}]
        if {$to - $from <= 1e-6} { continue }
        set overlap [expr {$to - $from}]
        lset facing $i [expr {[lindex $facing $i] + $overlap}]
        lset facing $j [expr {[lindex $facing $j] + $overlap}]

        # Weight by the voltage at the middle of the overlap
        set along_a [expr {($from + $to) / 2.0}]
        set along_b [expr {($along_a - $b0) * $turn}]
        set share [expr {([place $a $along_a $total] - [place $b $along_b $total]) ** 2}]
        if {[dict get $a layer] eq "metal4"} {
            set layers {allm4}
        } elseif {${-shunt}} {
            set layers {allm5 allm4}
        } else {
            set layers {allm5}
        }
        foreach layer $layers {
            set c_between [expr {$c_between + $share * [dict get $caps $layer sidewall] * $overlap \
                / ($gap + [dict get $caps $layer offset]) * 1e-18}]
        }
    }
}

# Add the overlap where metal4 crosses under metal5
set c_crossing 0.0
for {set i 0} {$i < $count} {incr i} {
    set a [lindex $lines $i]
    if {[dict get $a layer] ne "metal4"} { continue }
    for {set j 0} {$j < $count} {incr j} {
        set b [lindex $lines $j]
        if {[dict get $b layer] ne "metal5" || abs($i - $j) <= 1} { continue }
        set sine [expr {[dict get $a ux] * [dict get $b uy] - [dict get $a uy] * [dict get $b ux]}]
        if {abs($sine) < 1e-6} { continue }
        set dx [expr {[dict get $b x] - [dict get $a x]}]
        set dy [expr {[dict get $b y] - [dict get $a y]}]
        set along_a [expr {($dx * [dict get $b uy] - $dy * [dict get $b ux]) / $sine}]
        set along_b [expr {($dx * [dict get $a uy] - $dy * [dict get $a ux]) / $sine}]
        if {$along_a <= 0 || $along_a >= [dict get $a length] || $along_b <= 0 || $along_b >= [dict get $b length]} { continue }
        set share [expr {([place $a $along_a $total] - [place $b $along_b $total]) ** 2}]
        set overlap [expr {[dict get $a track] * [dict get $b track] / abs($sine)}]
        set c_crossing [expr {$c_crossing + $share * [dict get $caps allm5 over_allm4] * $overlap * 1e-18}]
    }
}
set c_between [expr {$c_between + $c_crossing}]

# Count the edges that face no neighbour as perimeter to substrate
set edge 0.0
set bottom [expr {${-shunt} ? "allm4" : "allm5"}]
for {set i 0} {$i < $count} {incr i} {
    set line [lindex $lines $i]
    set length [dict get $line length]
    set covered [expr {[info exists under($i)] ? $under($i) / $length : 0.0}]
    set coefficient [expr {$covered * [dict get $caps allm4 perimeter] + (1 - $covered) * [dict get $caps allm5 perimeter]}]
    set edge [expr {$edge + (2 * $length - [lindex $facing $i]) * $coefficient}]
}
set c_substrate [expr {($area + $edge) * 1e-18}]

# Write the subcircuit
set l_main [expr {$inductance - $l_ladder}]
set geometry "${-style} octagonal coil as numtank::spiral draws it, ${-turns} turns, radius ${-radius} um,\
    width $width um, spacing ${-spacing} um, $metal"
set lines [list "* $name: $geometry" \
    "* Generated by models/coil_model.tcl. This is the library's own pi model and it is not measured." \
    "* Resistors follow the kit's res corner, so the kit's parameters_res file must come first." \
    "* L [format %.4f [expr {$inductance * 1e9}]] nH, R_dc [format %.4f $r_nominal] ohm at nominal and tnom,\
        R_ac [format %.4f $first] ohm at 948 MHz and 27 C" \
    "* The series branch is a subcircuit of its own, so that a bench can measure it alone." \
    ".model ${name}_metal r (tc1=3.5e-3 tnom=30)" \
    ".subckt ${name}_branch p1 p2" \
    "rdc p1 n1 ${name}_metal r=\{$series\}" \
    [format "lmain n1 n2 %.6e" $l_main] \
    "rladder n2 p2 ${name}_metal r=\{$ladder\}" \
    [format "lladder n2 p2 %.6e" $l_ladder] \
    ".ends ${name}_branch" \
    ".subckt $name p1 p2" \
    "xbranch p1 p2 ${name}_branch" \
    [format "cport1 p1 0 %.6e" [expr {$c_substrate / 2}]] \
    [format "cport2 p2 0 %.6e" [expr {$c_substrate / 2}]]]
if {$c_between > 0} { lappend lines [format "cwinding p1 p2 %.6e" $c_between] }
lappend lines ".ends $name"
if {[catch {
    file mkdir [file dirname ${-output}]
    set handle [open ${-output} w]
    puts $handle [join $lines \n]
    close $handle
} message]} {
    refuse "cannot write ${-output}: $message"
}

# Print the figures
puts "wrote ${-output}"
puts [format "l_nh = %.4f" [expr {$inductance * 1e9}]]
puts [format "r_dc_ohm = %.4f" $r_nominal]
puts [format "r_met5_ohm = %.4f" $share5]
puts [format "r_met4_ohm = %.4f" $share4]
puts [format "r_via4_ohm = %.4f" $share_via]
puts [format "squares_met5 = %.4f" [dict get $dc squares_met5]]
puts [format "squares_met4 = %.4f" [dict get $dc squares_met4]]
puts [format "via4_cuts = %d" [dict get $dc vias]]
puts [format "r_dc_27c_ohm = %.4f" $r_dc]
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
puts [format "c_crossing_ff = %.2f" [expr {$c_crossing * 1e15}]]
