# Varactor unit bench post script

namespace eval varactor_ac {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable cells [file join $root cells]
    variable points {lo mid hi}
}
source [file join $varactor_ac::root benches switch_ac_post.tcl]

# Returns the bias resistor's resistance in ohms from a DC run of the lone resistor, and the
# capacitance in F that it puts on the junction's end at freq from an .ac run. The end on the
# junction is driven and every other terminal grounded.
proc varactor_ac::resistor {path corner freq} {
    set cell [tank::read_cell $path]
    set parts [tank::varactor_parts $cell]
    set instance [dict get $cell instances [dict get $parts resistor]]
    set nodes {}
    foreach node [dict get $instance nodes] {
        lappend nodes [expr {$node eq [dict get $parts junction] ? "end" : "0"}]
    }
    set parameters {}
    dict for {key value} [dict get $instance parameters] {
        lappend parameters "$key=$value"
    }
    set lines [list "* lone bias resistor at $corner" [string trimright [sizing::corner_header $corner] \n] \
        "Xresistor [join $nodes] [dict get $instance subckt] [join $parameters]" \
        "Vend end 0 DC 0.1 AC 1" \
        ".control" "set num_threads=1" \
        "op" "let r_bias = -0.1 / i(vend)" "print r_bias" \
        "ac lin 1 $freq $freq" "let c_resistor = imag(-i(vend)) / (2 * pi * $freq)" "print c_resistor" \
        ".endc" ".end"]
    set values [sizing::spice_values [sizing::spice_run [join $lines \n]]]
    set result {}
    foreach name {r_bias c_resistor} {
        if {![dict exists $values $name]} {
            error "varactor_ac: the run of the lone bias resistor printed no $name"
        }
        lappend result [tuning::positive "bias resistor $name" [dict get $values $name]]
    }
    return $result
}

# Returns the varactor_unit's wiring capacitors {net net farads} on the nets of its schematic at
# path, from the netlist of the cells the run simulated
proc varactor_ac::wiring {netlist path} {
    set found [switch_ac::subckt_capacitors $netlist]
    if {![dict exists $found varactor_unit]} {
        error "tank: $netlist holds no subcircuit varactor_unit"
    }
    set nets [tank::cell_nets [tank::read_cell $path]]
    set capacitors {}
    foreach statement [dict get $found varactor_unit] {
        lappend capacitors [switch_ac::capacitor $statement $nets "$netlist varactor_unit"]
    }
    return $capacitors
}

# Returns C in F and Q of one .ac row of the admittance into the coupling plate
proc varactor_ac::figures {row} {
    lassign $row freq values
    lassign $values re im
    if {$re <= 0 || $im <= 0} {
        error [format "varactor_ac: at %.6g Hz the admittance %g%+gj is not that of a lossy capacitor" $freq $re $im]
    }
    return [dict create freq $freq c [expr {$im / (2 * acos(-1) * $freq)}] q [expr {$im / $re}]]
}

# Returns the point with the greatest (or least) capacitance, by its name
proc varactor_ac::extreme {which capacitances} {
    set found ""
    dict for {point value} $capacitances {
        if {$found eq "" || ($which eq "max" ? $value > [dict get $capacitances $found] : $value < [dict get $capacitances $found])} {
            set found $point
        }
    }
    return $found
}

# Measures the unit at each control point and holds it against its formula; returns {lines figures}
proc varactor_ac::measure {folder cells corner celsius controls} {
    variable points
    set centre $switch_ac::centre
    set path [file join $cells varactor_unit.spice]

    # Read every .ac file and the simulated cell's wiring before the resistor's run
    set capacitances [dict create]
    set lines {}
    foreach point $points {
        set file [file join $folder varactor_$point]
        set rows [switch_ac::read_ac $file 2]
        dict set measured $point [figures [switch_ac::row_at $rows $centre $file]]
        dict set capacitances $point [dict get $measured $point c]
        foreach row $rows {
            set each [figures $row]
            lappend lines [format "varactor_unit .ac at %s %.3f V, %.0f MHz: C %.4f pF, Q %.2f" $point [dict get $controls $point] \
                [expr {[dict get $each freq] / 1e6}] [expr {[dict get $each c] * 1e12}] [dict get $each q]]
        }
    }
    set netlist [file join $folder cells.spice]
    set wiring [wiring $netlist $path]
    lassign [resistor $path $corner $centre] r_bias c_resistor
    set formula [tank::varactor_formula $path $corner $celsius $r_bias $c_resistor [lmap point $points {dict get $controls $point}] \
        $centre $wiring]

    # List the wiring and the formula at each point
    set count [llength $wiring]
    lappend lines [format "varactor_unit wiring from %s: %d %s, %.2f fF behind C_MIM, %.2f fF across it and %.2f fF across the unit" \
        [file tail $netlist] $count [expr {$count == 1 ? "capacitor" : "capacitors"}] [expr {[dict get $formula wiring_behind] * 1e15}] \
        [expr {[dict get $formula wiring_across] * 1e15}] [expr {[dict get $formula wiring_out] * 1e15}]]
    foreach point $points entry [dict get $formula points] {
        lappend lines [format "varactor_unit formula at %s %.3f V: C_j %.4f pF of %d junctions, the resistor's %.2f fF and the wiring behind C_MIM, C %.4f pF, Q %.2f" \
            $point [dict get $entry volts] [expr {[dict get $entry c_junction] * 1e12}] [dict get $formula junctions] \
            [expr {$c_resistor * 1e15}] [expr {[dict get $entry c] * 1e12}] [dict get $entry q]]
        dict set expected $point $entry
    }

    # Take Q at mid-control and the ratio of the largest C to the least
    set largest [extreme max $capacitances]
    set least [extreme min $capacitances]
    set ratio [expr {[dict get $capacitances $largest] / [dict get $capacitances $least]}]
    set q [dict get $measured mid q]
    lappend lines [format "varactor_unit formula: R_b %.1f ohm from the lone resistor, C_MIM %.3f pF and %.3f pF with the wiring across it, Cmax/Cmin %.4f" \
        $r_bias [expr {[dict get $formula c_mim] * 1e12}] [expr {[dict get $formula c_coupling] * 1e12}] [dict get $formula ratio]] \
        "varactor_unit .ac: Cmax at $largest, Cmin at $least"
    set figures [list [format "q_mid = %.3f" $q] \
        [format "cmax_pf = %.4f" [expr {[dict get $capacitances $largest] * 1e12}]] \
        [format "cmin_pf = %.4f" [expr {[dict get $capacitances $least] * 1e12}]] \
        [format "ratio = %.4f" $ratio] \
        [format "wiring_behind_ff = %.2f" [expr {[dict get $formula wiring_behind] * 1e15}]] \
        [format "wiring_across_ff = %.2f" [expr {[dict get $formula wiring_across] * 1e15}]] \
        [format "wiring_out_ff = %.2f" [expr {[dict get $formula wiring_out] * 1e15}]] \
        [format "q_error_pct = %.3f" [switch_ac::error_pct $q [dict get $expected mid q]]] \
        [format "ratio_error_pct = %.3f" [switch_ac::error_pct $ratio [dict get $formula ratio]]]]
    return [list $lines $figures]
}

proc varactor_ac::main {arguments} {
    variable cells
    variable points
    if {[llength $arguments] > 1} {
        error "varactor_ac: varactor_ac_post.tcl takes at most a folder of cell schematics"
    }
    if {[llength $arguments]} {
        set cells [file normalize [lindex $arguments 0]]
    }
    lassign [switch_ac::corner] corner supply celsius

    # Take the control voltages that signoff set
    set controls [dict create]
    foreach point $points {
        set name SIGNOFF_VCTRL_[string toupper $point]
        if {![info exists ::env($name)]} {
            error "varactor_ac: $name is not set"
        }
        dict set controls $point [tuning::number $name $::env($name)]
    }
    lassign [measure $::env(SIGNOFF_DIR) $cells $corner $celsius $controls] lines figures

    # Print the figures only once every point has been measured
    foreach line $lines { puts $line }
    foreach line $figures { puts $line }
}

# Run only as a script, so tests can source the procedures
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {varactor_ac::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
