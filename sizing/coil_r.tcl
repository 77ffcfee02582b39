# Coil series resistance

namespace eval sizing {
    variable coil_home [file dirname [file normalize [info script]]]
}

# Reads Magic's extraction values and via4 cut, the met5 rules and the kit's
# res corners once, and returns them as a dict
proc sizing::coil_kit {} {
    variable coil_kit
    if {[info exists coil_kit]} {
        return $coil_kit
    }
    if {![info exists ::env(PDK_ROOT)]} {
        return -code error -errorcode {SIZING REFUSED} "sizing: PDK_ROOT is not set, so the kit cannot be read"
    }
    set root [file join $::env(PDK_ROOT) sky130A libs.tech]
    set path [file join $root magic sky130A.tech]
    if {[catch {set handle [open $path r]; set text [read $handle]; close $handle}]} {
        return -code error -errorcode {SIZING REFUSED} "sizing: cannot read $path"
    }

    # Take the nominal extraction style
    set kit [dict create]
    set section ""
    set nominal 1
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {$section eq ""} {
            if {$line in {extract cifoutput drc}} { set section $line; set nominal 1 }
            continue
        }
        if {$line eq "end"} { set section ""; continue }
        if {[regexp {^variants\s+(\S+)} $line - list]} {
            set nominal [expr {$list eq "*" || "()" in [split $list ,]}]
            continue
        }
        if {$section ne "extract" || !$nominal} { continue }
        if {[regexp {^resist\s+\(allm5\)/metal5\s+(\S+)} $line - value]} { dict set kit sheet_met5 [expr {$value / 1000.0}] }
        if {[regexp {^resist\s+\(allm4\)/metal4\s+(\S+)} $line - value]} { dict set kit sheet_met4 [expr {$value / 1000.0}] }
        if {[regexp {^contact\s+via4\s+(\S+)} $line - value]} { dict set kit via4_cut [expr {$value / 1000.0}] }
        if {[regexp {^height\s+allm5\s+\S+\s+(\S+)} $line - value]} { dict set kit thick_met5 $value }
        if {[regexp {^height\s+allm4\s+\S+\s+(\S+)} $line - value]} { dict set kit thick_met4 $value }
    }

    # Read the via4 cut as Magic writes it, and the rules
    set at [string first "layer VIA4" $text]
    if {$at >= 0 && [regexp -start $at {squares-grid\s+(\d+)\s+(\d+)\s+(\d+)} $text - border cut space]} {
        dict set kit via4_border [expr {$border / 1000.0}]
        dict set kit via4_size [expr {$cut / 1000.0}]
        dict set kit via4_space [expr {$space / 1000.0}]
    }
    if {[regexp {surround v4/m5 \S+ (\d+)} $text - value]} { dict set kit via4_met5_surround [expr {$value / 1000.0}] }
    if {[regexp {width allm5,m5fill (\d+)} $text - value]} { dict set kit met5_width [expr {$value / 1000.0}] }
    if {[regexp {spacing allm5\s+allm5,\S+\s+(\d+)} $text - value]} { dict set kit met5_space [expr {$value / 1000.0}] }
    foreach key {sheet_met5 sheet_met4 via4_cut thick_met5 thick_met4 via4_border via4_size via4_space
                 via4_met5_surround met5_width met5_space} {
        if {![dict exists $kit $key]} {
            return -code error -errorcode {SIZING REFUSED} "sizing: no $key found in $path"
        }
    }

    # Read the res corners
    foreach name {nom high low} {
        set path [file join $root combined continuous parameters_res_$name.spice]
        if {[catch {set handle [open $path r]; set text [read $handle]; close $handle}]} {
            return -code error -errorcode {SIZING REFUSED} "sizing: cannot read $path"
        }
        foreach {key parameter} {met5 sw_sky130_fd_pr__res_generic_m5_rs met4 sw_sky130_fd_pr__res_generic_m4_rs
                                 via4 sw_rcvia4} {
            if {![regexp "$parameter\\s*=\\s*\\{(\[-+.0-9eE\]+)\\+corner_factor\\*(\[-+.0-9eE\]+)\\}" $text - base step]} {
                return -code error -errorcode {SIZING REFUSED} "sizing: no $parameter found in $path"
            }
            dict set kit corner $name $key [expr {$base + $step}]
        }
    }
    set coil_kit $kit
    return $kit
}

# Returns the via4 cuts that Magic writes into a box of x by y um
proc sizing::coil_cuts {x y} {
    set kit [coil_kit]
    set cuts 1
    foreach side [list $x $y] {
        set opening [expr {$side - 2 * [dict get $kit via4_border]}]
        set cuts [expr {$cuts * max(0, int(floor(($opening + [dict get $kit via4_space]) \
            / ([dict get $kit via4_size] + [dict get $kit via4_space]) + 1e-9)))}]
    }
    return $cuts
}

# Returns the AC/DC ratio of a trace of sheet ohm/sq and thickness um at freq
# Use the slab form by default, because the coil's own field reaches both faces of a
# trace and no return current flows beneath it. Yue and Wong's one-sided form is kept as yue.
proc sizing::coil_skin {sheet thickness freq model} {
    set pi [expr {acos(-1)}]
    set mu0 [expr {4e-7 * $pi}]
    set depth [expr {sqrt($sheet * $thickness * 1e-6 / ($pi * $freq * $mu0)) * 1e6}]
    set ratio [expr {$thickness / $depth}]
    if {$model eq "yue"} {
        return [expr {$ratio < 1e-6 ? 1 + $ratio / 2 : $ratio / (1 - exp(-$ratio))}]
    }
    set half [expr {$ratio / 2}]
    return [expr {$half < 0.01 ? 1 + 4 * $half ** 4 / 45 \
        : $half * (sinh(2 * $half) + sin(2 * $half)) / (cosh(2 * $half) - cos(2 * $half))}]
}

# Returns the crowding factor of each bar of a coil's centre cross-section,
# given as {position sign ...} in um, with its eddy weight and f_crit, f_sat
proc sizing::coil_crowding {bars width spacing sheet freq} {
    set pi [expr {acos(-1)}]
    set mu0 [expr {4e-7 * $pi}]
    set points 200
    set f_crit [expr {($width + $spacing) * 1e-6 / ($width * 1e-6) ** 2 * $sheet / (2 * $pi * $mu0)}]

    # Roll the quadratic off above f_sat, a constant fitted to the filament split from 0.9 to 1.4 GHz
    set f_sat [expr {1.5 * $sheet / ($mu0 * $width * 1e-6)}]
    set weights {}
    set factors {}
    foreach {centre -} $bars {
        # Sample the vector potential of every bar, each a uniform strip
        set potentials {}
        for {set point 0} {$point < $points} {incr point} {
            set x [expr {$centre - $width / 2.0 + $width * ($point + 0.5) / $points}]
            set sum 0.0
            foreach {position sign} $bars {
                foreach {edge weight} [list [expr {$x - $position + $width / 2.0}] 1 [expr {$x - $position - $width / 2.0}] -1] {
                    if {$edge != 0} {
                        set sum [expr {$sum + $sign * $weight * ($edge * log(abs($edge)) - $edge) / $width}]
                    }
                }
            }
            lappend potentials $sum
        }

        # Turn the eddy loss of its spread into a weight on Kuhn's term
        set mean [expr {[tcl::mathop::+ {*}$potentials] / $points}]
        set spread 0.0
        foreach value $potentials { set spread [expr {$spread + ($value - $mean) ** 2}] }
        set coefficient [expr {($mu0 / $sheet) ** 2 * $width * 1e-6 * $spread / $points * $width * 1e-6}]
        lappend weights [expr {$coefficient * $f_crit ** 2 / 0.1}]
        lappend factors [expr {1 + 0.1 * ($freq / $f_crit) ** 2 * [lindex $weights end] / (1 + ($freq / $f_sat) ** 2)}]
    }
    return [dict create f_crit $f_crit f_sat $f_sat weights $weights factors $factors]
}

# Checks the frequency, corner, temperature and skin model that coil_r and
# coil_r_drawn share, and returns the temperature factor
proc sizing::coil_conditions {freq corner temp skin_model} {
    foreach name {freq temp} {
        set value [set $name]
        if {![string is double -strict $value]} {
            return -code error -errorcode {SIZING REFUSED} "sizing: $name '$value' is not a number"
        }
    }
    if {!($freq > 0 && $freq < Inf)} {
        return -code error -errorcode {SIZING REFUSED} "sizing: freq $freq must be above zero"
    }
    if {$corner ni {nom high low}} {
        return -code error -errorcode {SIZING REFUSED} "sizing: unknown res corner '$corner' (known: nom, high, low)"
    }
    if {$skin_model ni {slab yue}} {
        return -code error -errorcode {SIZING REFUSED} "sizing: -skin '$skin_model' must be slab or yue"
    }

    # Keep the temperature where the linear coefficient stays positive
    set tc1 3.5e-3
    set tnom 30.0
    set floor [expr {$tnom - 1.0 / $tc1}]
    if {!($temp > $floor && $temp < Inf)} {
        return -code error -errorcode {SIZING REFUSED} \
            "sizing: temp $temp C is outside the linear tc1 model, which needs more than [format %.2f $floor] C"
    }
    return [expr {1 + $tc1 * ($temp - $tnom)}]
}

# Returns the resistance of a symmetric coil of whole turns counted from
# formulas, at freq, res corner and temp
proc sizing::coil_r {args} {
    set usage "coil_r turns outer width spacing freq corner temp ?-shunt 0|1? ?-skin slab|yue?"
    if {[llength $args] < 7 || [llength $args] % 2 == 0} {
        return -code error -errorcode {SIZING REFUSED} "sizing: usage is $usage"
    }
    lassign $args turns outer width spacing freq corner temp
    set options [dict create -shunt 0 -skin slab]
    foreach {key value} [lrange $args 7 end] {
        if {![dict exists $options $key]} {
            return -code error -errorcode {SIZING REFUSED} "sizing: unknown option '$key', usage is $usage"
        }
        dict set options $key $value
    }
    set shunt [dict get $options -shunt]
    set skin_model [dict get $options -skin]

    # Check the geometry
    foreach name {turns outer width spacing} {
        set value [set $name]
        if {![string is double -strict $value]} {
            return -code error -errorcode {SIZING REFUSED} "sizing: $name '$value' is not a number"
        }
        if {!($value > 0 && $value < Inf)} {
            return -code error -errorcode {SIZING REFUSED} "sizing: $name $value must be above zero"
        }
    }
    if {$turns != round($turns)} {
        return -code error -errorcode {SIZING REFUSED} \
            "sizing: $turns turns cannot be a symmetric coil, which holds whole turns only"
    }
    if {$shunt ni {0 1}} {
        return -code error -errorcode {SIZING REFUSED} "sizing: -shunt '$shunt' must be 0 or 1"
    }
    set heat [coil_conditions $freq $corner $temp $skin_model]
    set kit [coil_kit]

    # Refuse what the met5 rules cannot draw
    if {$width < [dict get $kit met5_width]} {
        return -code error -errorcode {SIZING REFUSED} \
            "sizing: width $width um is under the met5 minimum of [dict get $kit met5_width] um"
    }
    if {$spacing < [dict get $kit met5_space]} {
        return -code error -errorcode {SIZING REFUSED} \
            "sizing: spacing $spacing um is under the met5 minimum of [dict get $kit met5_space] um"
    }
    set inner [expr {$outer - 2 * $turns * $width - 2 * ($turns - 1) * $spacing}]
    if {$inner <= 0} {
        return -code error -errorcode {SIZING REFUSED} \
            "sizing: inner diameter [format %.4g $inner] um is not above zero for $turns turns of $width um at $spacing um in $outer um"
    }

    # Count squares along the centre line of every octagonal turn
    set turns [expr {int(round($turns))}]
    set pi [expr {acos(-1)}]
    set side [expr {8 * tan($pi / 8)}]
    set pitch [expr {$width + $spacing}]
    set lengths {}
    for {set turn 0} {$turn < $turns} {incr turn} {
        lappend lengths [expr {$side * ($outer - $width - 2 * $turn * $pitch)}]
    }
    set changes [expr {$turns - 1}]

    # Replace each crossing window by a met5 jog and a met4 crossunder
    set squares_met5 [expr {([tcl::mathop::+ {*}$lengths] - $changes * ((2 - sqrt(2)) * $pitch + $width)) / $width}]
    set squares_met4 [expr {$changes * (sqrt(2) * $pitch + $width) / $width}]

    # Fill each crossunder landing with via4 cuts
    set landing [expr {$width - 2 * [dict get $kit via4_met5_surround]}]
    set per_landing [coil_cuts $landing $landing]
    set vias [expr {2 * $changes * $per_landing}]

    # Scale each layer by its kit corner and by temperature
    foreach key {met5 met4 via4} {
        set scale($key) [expr {[dict get $kit corner $corner $key] / [dict get $kit corner nom $key]}]
    }
    set sheet5 [expr {[dict get $kit sheet_met5] * $scale(met5) * $heat}]
    set sheet4 [expr {[dict get $kit sheet_met4] * $scale(met4) * $heat}]
    set sheet_winding [expr {$shunt ? 1.0 / (1.0 / $sheet5 + 1.0 / $sheet4) : $sheet5}]
    set r_winding [expr {$squares_met5 * $sheet_winding}]
    set r_cross [expr {$squares_met4 * $sheet4}]
    set r_via [expr {$vias ? 2 * $changes * [dict get $kit via4_cut] * $scale(via4) * $heat / $per_landing : 0.0}]
    set r_dc [expr {$r_winding + $r_cross + $r_via}]

    # Take the skin term per layer
    set skin5 [coil_skin $sheet5 [dict get $kit thick_met5] $freq $skin_model]
    set skin4 [coil_skin $sheet4 [dict get $kit thick_met4] $freq $skin_model]
    if {$shunt} {
        set skin_winding [expr {(1.0 / $sheet5 + 1.0 / $sheet4) / (1.0 / ($sheet5 * $skin5) + 1.0 / ($sheet4 * $skin4))}]
    } else {
        set skin_winding $skin5
    }

    # Weight crowding by the eddy field each turn sees in the centre cross-section
    set bars {}
    for {set turn 0} {$turn < $turns} {incr turn} {
        set across [expr {$outer - $width - 2 * $turn * $pitch}]
        lappend bars [expr {-$across / 2.0}] 1 [expr {$across / 2.0}] -1
    }
    set crowd [coil_crowding $bars $width $spacing $sheet_winding $freq]
    set weights {}
    set crowd_turns {}
    for {set turn 0} {$turn < $turns} {incr turn} {
        lappend weights [lindex [dict get $crowd weights] [expr {2 * $turn}]]
        lappend crowd_turns [lindex [dict get $crowd factors] [expr {2 * $turn}]]
    }
    set crowding 0.0
    foreach length $lengths factor $crowd_turns { set crowding [expr {$crowding + $length * $factor}] }
    set crowding [expr {$crowding / [tcl::mathop::+ {*}$lengths]}]
    set r_ac [expr {$r_winding * $skin_winding * $crowding + $r_cross * $skin4 + $r_via}]

    return [dict create r_dc $r_dc r_ac $r_ac skin $skin_winding crowding $crowding \
        squares [expr {$squares_met5 + $squares_met4}] vias $vias \
        squares_met5 $squares_met5 squares_met4 $squares_met4 cuts_per_landing $per_landing \
        r_winding $r_winding r_cross $r_cross r_via $r_via \
        f_crit [dict get $crowd f_crit] f_sat [dict get $crowd f_sat] turn_weight $weights turn_crowding $crowd_turns \
        magic [dict create met5 [dict get $kit sheet_met5] met4 [dict get $kit sheet_met4] via4 [dict get $kit via4_cut]] \
        kit_nominal [dict get $kit corner nom] scale [list met5 $scale(met5) met4 $scale(met4) via4 $scale(via4) temp $heat]]
}

# Returns the coil that numtank::spiral draws, its path and via4 fields, by
# running the generator in a child interpreter where painting does nothing
proc sizing::coil_drawing {style turns radius width spacing shunt} {
    variable coil_home
    if {$shunt ni {0 1}} {
        return -code error -errorcode {SIZING REFUSED} "sizing: shunt '$shunt' must be 0 or 1"
    }

    # Keep Magic's own commands out of reach, so that nothing is painted even inside Magic
    set child [interp create]
    try {
        $child eval [list source [file join $coil_home .. numtank numtank.tcl]]
        foreach command {box paint erase polygon label port} {
            $child eval [list proc $command args {}]
        }
        set drawn [$child eval [list numtank::spiral $style $turns $radius $width $spacing -shunt $shunt]]
    } finally {
        interp delete $child
    }
    return [dict create path [dict get $drawn path] vias [dict get $drawn vias] shunt $shunt]
}

# Cuts a drawn coil's centre line into pieces of at most step um, from p to n,
# with the square end past each of them. Returns the points, the indices of p
# and n among them, and for each piece its segment (-1 in a square end),
# metal, length and the metals it holds, metal4 under metal5 wherever a shunt
# is drawn.
proc sizing::coil_pieces {drawing step} {
    set path [dict get $drawing path]
    set keepouts [dict get $path keepouts]
    set shunt [dict get $drawing shunt]
    set half [expr {[dict get $path width] / 2.0}]

    # Add a square end before p and after n
    set segments [dict get $path segments]
    set lines {}
    lassign [lindex $segments 0] metal x0 y0 x1 y1
    set length [expr {hypot($x1 - $x0, $y1 - $y0)}]
    lappend lines [list -1 $metal [expr {$x0 - $half * ($x1 - $x0) / $length}] \
        [expr {$y0 - $half * ($y1 - $y0) / $length}] $x0 $y0]
    set index 0
    foreach segment $segments {
        lappend lines [list $index {*}$segment]
        incr index
    }
    lassign [lindex $segments end] metal x0 y0 x1 y1
    set length [expr {hypot($x1 - $x0, $y1 - $y0)}]
    lappend lines [list -1 $metal $x1 $y1 [expr {$x1 + $half * ($x1 - $x0) / $length}] \
        [expr {$y1 + $half * ($y1 - $y0) / $length}]]

    set points {}
    set pieces {}
    foreach line $lines {
        lassign $line index metal x0 y0 x1 y1
        if {$index == 0} { set p [llength $pieces] }
        set length [expr {hypot($x1 - $x0, $y1 - $y0)}]
        set count [expr {max(1, int(ceil($length / $step - 1e-9)))}]
        if {![llength $points]} { lappend points [list $x0 $y0] }
        for {set part 0} {$part < $count} {incr part} {
            set from [expr {double($part) / $count}]
            set to [expr {double($part + 1) / $count}]
            set mx [expr {$x0 + ($from + $to) / 2 * ($x1 - $x0)}]
            set my [expr {$y0 + ($from + $to) / 2 * ($y1 - $y0)}]

            # Find the shunt under metal5, which keepouts open
            set met4 [expr {$metal eq "metal4"}]
            if {$shunt && $metal eq "metal5"} {
                set met4 1
                foreach box $keepouts {
                    lassign $box k0 k1 k2 k3
                    if {$mx > $k0 && $mx < $k2 && $my > $k1 && $my < $k3} { set met4 0 }
                }
            }
            lappend pieces [dict create segment $index metal $metal length [expr {$length / $count}] \
                met5 [expr {$metal eq "metal5"}] met4 $met4]
            lappend points [list [expr {$x0 + $to * ($x1 - $x0)}] [expr {$y0 + $to * ($y1 - $y0)}]]
        }
        if {$index == [llength $segments] - 1} { set n [llength $pieces] }
    }
    return [dict create points $points pieces $pieces p $p n $n]
}

# Solves a chain of two metals for 1 A from node source to node ground,
# given elements {from to conductance class}; returns the node voltages
proc sizing::coil_solve {count source ground elements} {
    # Stamp the band, three entries a row
    # Every node leaks 1e-12 S, so that metal that no via joins to the rest
    # leaves the matrix solvable.
    for {set i 0} {$i < $count} {incr i} {
        set band($i,0) 1e-12
        set band($i,1) 0.0
        set band($i,2) 0.0
        set right($i) 0.0
    }
    foreach element $elements {
        lassign $element a b g
        if {$a == $ground || $b == $ground} {
            set other [expr {$a == $ground ? $b : $a}]
            if {$other != $ground} { set band($other,0) [expr {$band($other,0) + $g}] }
            continue
        }
        if {$a > $b} { lassign [list $b $a] a b }
        set band($a,0) [expr {$band($a,0) + $g}]
        set band($b,0) [expr {$band($b,0) + $g}]
        set band($a,[expr {$b - $a}]) [expr {$band($a,[expr {$b - $a}]) - $g}]
    }
    set band($ground,0) 1.0
    set right($source) 1.0

    # Eliminate down the band
    for {set k 0} {$k < $count} {incr k} {
        foreach d {1 2} {
            set i [expr {$k + $d}]
            if {$i >= $count || $band($k,$d) == 0.0} { continue }
            set factor [expr {$band($k,$d) / $band($k,0)}]
            for {set e $d} {$e <= 2} {incr e} {
                set band($i,[expr {$e - $d}]) [expr {$band($i,[expr {$e - $d}]) - $factor * $band($k,$e)}]
            }
            set right($i) [expr {$right($i) - $factor * $right($k)}]
        }
    }

    # Substitute back
    set voltages [lrepeat $count 0.0]
    for {set k [expr {$count - 1}]} {$k >= 0} {incr k -1} {
        set sum $right($k)
        foreach d {1 2} {
            if {$k + $d < $count} { set sum [expr {$sum - $band($k,$d) * [lindex $voltages $k+$d]}] }
        }
        lset voltages $k [expr {$sum / $band($k,0)}]
    }
    return $voltages
}

# Returns the resistance of a coil as numtank::spiral draws it (see
# coil_drawing), at freq, res corner and temp. Every piece of the centre line
# carries its metal5 and metal4 squares, joined by the via4 cuts that Magic
# writes into each drawn field. DC comes from solving that chain, and AC from
# the same chain with coil_r's skin and crowding terms on each metal.
proc sizing::coil_r_drawn {drawing freq corner temp args} {
    set usage "coil_r_drawn drawing freq corner temp ?-skin slab|yue? ?-step um?"
    set options [dict create -skin slab -step 0.5]
    if {[llength $args] % 2} {
        return -code error -errorcode {SIZING REFUSED} "sizing: usage is $usage"
    }
    foreach {key value} $args {
        if {![dict exists $options $key]} {
            return -code error -errorcode {SIZING REFUSED} "sizing: unknown option '$key', usage is $usage"
        }
        dict set options $key $value
    }
    set step [dict get $options -step]
    if {![string is double -strict $step] || !($step > 0 && $step < Inf)} {
        return -code error -errorcode {SIZING REFUSED} "sizing: -step '$step' must be a length above zero"
    }
    set heat [coil_conditions $freq $corner $temp [dict get $options -skin]]
    set kit [coil_kit]
    set path [dict get $drawing path]
    set width [dict get $path width]
    set spacing [dict get $path spacing]
    set shunt [dict get $drawing shunt]

    # Scale each layer by its kit corner and by temperature
    foreach key {met5 met4 via4} {
        set scale($key) [expr {[dict get $kit corner $corner $key] / [dict get $kit corner nom $key]}]
    }
    set sheet5 [expr {[dict get $kit sheet_met5] * $scale(met5) * $heat}]
    set sheet4 [expr {[dict get $kit sheet_met4] * $scale(met4) * $heat}]
    set cut [expr {[dict get $kit via4_cut] * $scale(via4) * $heat}]
    set sheet_winding [expr {$shunt ? 1.0 / (1.0 / $sheet5 + 1.0 / $sheet4) : $sheet5}]

    # Cut the centre line and note where both metals meet
    set cut_line [coil_pieces $drawing $step]
    set points [dict get $cut_line points]
    set pieces [dict get $cut_line pieces]
    set last [llength $pieces]
    set both {}
    for {set i 0} {$i <= $last} {incr i} {
        set has5 0
        set has4 0
        foreach j [list [expr {$i - 1}] $i] {
            if {$j < 0 || $j >= $last} { continue }
            if {[dict get [lindex $pieces $j] met5]} { set has5 1 }
            if {[dict get [lindex $pieces $j] met4]} { set has4 1 }
        }
        lappend both [expr {$has5 && $has4}]
    }

    # Spread each field's cuts over the points inside it where both metals meet
    set cuts [lrepeat [expr {$last + 1}] 0.0]
    set total_cuts 0
    set field_cuts {}
    foreach field [dict get $drawing vias] {
        lassign $field f0 f1 f2 f3
        set count [coil_cuts [expr {$f2 - $f0}] [expr {$f3 - $f1}]]
        set inside {}
        for {set i 0} {$i <= $last} {incr i} {
            lassign [lindex $points $i] px py
            if {[lindex $both $i] && $px >= $f0 - 1e-6 && $px <= $f2 + 1e-6 && $py >= $f1 - 1e-6 && $py <= $f3 + 1e-6} {
                lappend inside $i
            }
        }
        if {![llength $inside]} {
            return -code error -errorcode {SIZING REFUSED} "sizing: the via4 field $field joins no point of the centre line"
        }
        foreach i $inside {
            lset cuts $i [expr {[lindex $cuts $i] + double($count) / [llength $inside]}]
        }
        incr total_cuts $count
        lappend field_cuts $count
    }

    # Find the bars of the centre cross-section at y = 0 for the crowding term
    set bars {}
    foreach segment [dict get $path segments] {
        lassign $segment metal x0 y0 x1 y1
        if {min($y0, $y1) < 0 && max($y0, $y1) > 0} {
            lappend bars [expr {$x0 + (0 - $y0) / ($y1 - $y0) * ($x1 - $x0)}] [expr {$y1 > $y0 ? 1 : -1}]
        }
    }
    if {![llength $bars]} {
        return -code error -errorcode {SIZING REFUSED} "sizing: the coil crosses y = 0 nowhere, so crowding has no bars"
    }
    set crowd [coil_crowding $bars $width $spacing $sheet_winding $freq]
    set crowding 0.0
    set reach 0.0
    foreach {position -} $bars factor [dict get $crowd factors] {
        set crowding [expr {$crowding + abs($position) * $factor}]
        set reach [expr {$reach + abs($position)}]
    }
    set crowding [expr {$crowding / $reach}]
    set skin5 [coil_skin $sheet5 [dict get $kit thick_met5] $freq [dict get $options -skin]]
    set skin4 [coil_skin $sheet4 [dict get $kit thick_met4] $freq [dict get $options -skin]]

    # List the elements at DC and at freq, with node 2i on metal5 and 2i + 1 on metal4
    set dc {}
    set ac {}
    set squares5 0.0
    set squares4 0.0
    for {set i 0} {$i < $last} {incr i} {
        set piece [lindex $pieces $i]
        set squares [expr {[dict get $piece length] / $width}]
        set winding [expr {[dict get $piece metal] eq "metal5"}]
        set drawn [expr {[dict get $piece segment] >= 0}]
        if {[dict get $piece met5]} {
            set r [expr {$squares * $sheet5}]
            lappend dc [list [expr {2 * $i}] [expr {2 * $i + 2}] [expr {1.0 / $r}] met5]
            lappend ac [list [expr {2 * $i}] [expr {2 * $i + 2}] [expr {1.0 / ($r * $skin5 * $crowding)}] met5]
            if {$drawn} { set squares5 [expr {$squares5 + $squares}] }
        }
        if {[dict get $piece met4]} {
            set r [expr {$squares * $sheet4}]
            set factor [expr {$winding ? $skin4 * $crowding : $skin4}]
            lappend dc [list [expr {2 * $i + 1}] [expr {2 * $i + 3}] [expr {1.0 / $r}] met4]
            lappend ac [list [expr {2 * $i + 1}] [expr {2 * $i + 3}] [expr {1.0 / ($r * $factor)}] met4]
            if {$drawn && !$winding} { set squares4 [expr {$squares4 + $squares}] }
        }
    }
    for {set i 0} {$i <= $last} {incr i} {
        if {[lindex $cuts $i] > 0} {
            set element [list [expr {2 * $i}] [expr {2 * $i + 1}] [expr {[lindex $cuts $i] / $cut}] via4]
            lappend dc $element
            lappend ac $element
        }
    }

    # Solve both and share the DC loss out by layer
    set count [expr {2 * $last + 2}]
    set source [expr {2 * [dict get $cut_line p]}]
    set ground [expr {2 * [dict get $cut_line n]}]
    set voltages [coil_solve $count $source $ground $dc]
    set r_dc [lindex $voltages $source]
    set share [dict create met5 0.0 met4 0.0 via4 0.0]
    foreach element $dc {
        lassign $element a b g class
        dict set share $class [expr {[dict get $share $class] + $g * ([lindex $voltages $a] - [lindex $voltages $b]) ** 2}]
    }
    set r_ac [lindex [coil_solve $count $source $ground $ac] $source]
    set skin_winding [expr {$shunt ? (1.0 / $sheet5 + 1.0 / $sheet4) / (1.0 / ($sheet5 * $skin5) + 1.0 / ($sheet4 * $skin4)) : $skin5}]

    return [dict create r_dc $r_dc r_ac $r_ac r_met5 [dict get $share met5] r_met4 [dict get $share met4] \
        r_via4 [dict get $share via4] squares_met5 $squares5 squares_met4 $squares4 \
        vias $total_cuts field_cuts $field_cuts skin $skin_winding crowding $crowding \
        f_crit [dict get $crowd f_crit] f_sat [dict get $crowd f_sat] bars $bars bar_crowding [dict get $crowd factors] \
        magic [dict create met5 [dict get $kit sheet_met5] met4 [dict get $kit sheet_met4] via4 [dict get $kit via4_cut]] \
        kit_nominal [dict get $kit corner nom] scale [list met5 $scale(met5) met4 $scale(met4) via4 $scale(via4) temp $heat]]
}
