# Coil series resistance

namespace eval sizing {}

proc sizing::coil_r {args} {
    variable coil_kit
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

    # Check the inputs
    foreach name {turns outer width spacing freq temp} {
        set value [set $name]
        if {![string is double -strict $value]} {
            return -code error -errorcode {SIZING REFUSED} "sizing: $name '$value' is not a number"
        }
        if {$name ne "temp" && !($value > 0 && $value < Inf)} {
            return -code error -errorcode {SIZING REFUSED} "sizing: $name $value must be above zero"
        }
    }
    if {$turns != round($turns)} {
        return -code error -errorcode {SIZING REFUSED} \
            "sizing: $turns turns cannot be a symmetric coil, which holds whole turns only"
    }
    if {$corner ni {nom high low}} {
        return -code error -errorcode {SIZING REFUSED} "sizing: unknown res corner '$corner' (known: nom, high, low)"
    }
    if {$shunt ni {0 1}} {
        return -code error -errorcode {SIZING REFUSED} "sizing: -shunt '$shunt' must be 0 or 1"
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

    # Read Magic's extraction values, rules and the kit's corners once
    if {![info exists coil_kit]} {
        if {![info exists ::env(PDK_ROOT)]} {
            return -code error -errorcode {SIZING REFUSED} "sizing: PDK_ROOT is not set, so the kit cannot be read"
        }
        set root [file join $::env(PDK_ROOT) sky130A libs.tech]
        set path [file join $root magic sky130A.tech]
        if {[catch {set handle [open $path r]; set text [read $handle]; close $handle}]} {
            return -code error -errorcode {SIZING REFUSED} "sizing: cannot read $path"
        }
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
    }
    set kit $coil_kit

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
    set opening [expr {$width - 2 * [dict get $kit via4_met5_surround] - 2 * [dict get $kit via4_border]}]
    set row [expr {int(floor(($opening + [dict get $kit via4_space]) \
        / ([dict get $kit via4_size] + [dict get $kit via4_space]) + 1e-9))}]
    set vias [expr {2 * $changes * $row * $row}]

    # Scale each layer by its kit corner and by temperature
    set heat [expr {1 + $tc1 * ($temp - $tnom)}]
    foreach key {met5 met4 via4} {
        set scale($key) [expr {[dict get $kit corner $corner $key] / [dict get $kit corner nom $key]}]
    }
    set sheet5 [expr {[dict get $kit sheet_met5] * $scale(met5) * $heat}]
    set sheet4 [expr {[dict get $kit sheet_met4] * $scale(met4) * $heat}]
    set sheet_winding [expr {$shunt ? 1.0 / (1.0 / $sheet5 + 1.0 / $sheet4) : $sheet5}]
    set r_winding [expr {$squares_met5 * $sheet_winding}]
    set r_cross [expr {$squares_met4 * $sheet4}]
    set r_via [expr {$vias ? 2 * $changes * [dict get $kit via4_cut] * $scale(via4) * $heat / ($row * $row) : 0.0}]
    set r_dc [expr {$r_winding + $r_cross + $r_via}]

    # Take the skin term per layer
    # Use the slab form by default, because the coil's own field reaches both faces of a
    # trace and no return current flows beneath it. Yue and Wong's one-sided form is kept as -skin yue.
    set mu0 [expr {4e-7 * $pi}]
    foreach {layer sheet thickness} [list met5 $sheet5 [dict get $kit thick_met5] met4 $sheet4 [dict get $kit thick_met4]] {
        set depth [expr {sqrt($sheet * $thickness * 1e-6 / ($pi * $freq * $mu0)) * 1e6}]
        set ratio [expr {$thickness / $depth}]
        if {$skin_model eq "yue"} {
            set skin($layer) [expr {$ratio < 1e-6 ? 1 + $ratio / 2 : $ratio / (1 - exp(-$ratio))}]
        } else {
            set half [expr {$ratio / 2}]
            set skin($layer) [expr {$half < 0.01 ? 1 + 4 * $half ** 4 / 45 \
                : $half * (sinh(2 * $half) + sin(2 * $half)) / (cosh(2 * $half) - cos(2 * $half))}]
        }
    }
    if {$shunt} {
        set skin_winding [expr {(1.0 / $sheet5 + 1.0 / $sheet4) / (1.0 / ($sheet5 * $skin(met5)) + 1.0 / ($sheet4 * $skin(met4)))}]
    } else {
        set skin_winding $skin(met5)
    }

    # Weight crowding by the eddy field each turn sees in the centre cross-section
    set bars {}
    for {set turn 0} {$turn < $turns} {incr turn} {
        set across [expr {$outer - $width - 2 * $turn * $pitch}]
        lappend bars [expr {-$across / 2.0}] 1 [expr {$across / 2.0}] -1
    }
    set points 200
    set f_crit [expr {($width + $spacing) * 1e-6 / ($width * 1e-6) ** 2 * $sheet_winding / (2 * $pi * $mu0)}]

    # Roll the quadratic off above f_sat, a constant fitted to the filament split from 0.9 to 1.4 GHz
    set f_sat [expr {1.5 * $sheet_winding / ($mu0 * $width * 1e-6)}]
    set weights {}
    set crowd_turns {}
    for {set turn 0} {$turn < $turns} {incr turn} {
        # Sample the vector potential of every bar, each a uniform strip
        set centre [lindex $bars [expr {4 * $turn}]]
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
        set coefficient [expr {($mu0 / $sheet_winding) ** 2 * $width * 1e-6 * $spread / $points * $width * 1e-6}]
        lappend weights [expr {$coefficient * $f_crit ** 2 / 0.1}]
        lappend crowd_turns [expr {1 + 0.1 * ($freq / $f_crit) ** 2 * [lindex $weights end] / (1 + ($freq / $f_sat) ** 2)}]
    }
    set crowding 0.0
    foreach length $lengths factor $crowd_turns { set crowding [expr {$crowding + $length * $factor}] }
    set crowding [expr {$crowding / [tcl::mathop::+ {*}$lengths]}]
    set r_ac [expr {$r_winding * $skin_winding * $crowding + $r_cross * $skin(met4) + $r_via}]

    return [dict create r_dc $r_dc r_ac $r_ac skin $skin_winding crowding $crowding \
        squares [expr {$squares_met5 + $squares_met4}] vias $vias \
        squares_met5 $squares_met5 squares_met4 $squares_met4 cuts_per_landing [expr {$row * $row}] \
        r_winding $r_winding r_cross $r_cross r_via $r_via \
        f_crit $f_crit f_sat $f_sat turn_weight $weights turn_crowding $crowd_turns \
        magic [dict create met5 [dict get $kit sheet_met5] met4 [dict get $kit sheet_met4] via4 [dict get $kit via4_cut]] \
        kit_nominal [dict get $kit corner nom] scale [list met5 $scale(met5) met4 $scale(met4) via4 $scale(via4) temp $heat]]
}
