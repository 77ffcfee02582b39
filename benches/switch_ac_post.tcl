# Switch unit bench post script

namespace eval switch_ac {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable centre 1172e6
    variable units {1 2 3 4}
    variable cells [file join $root cells]
}
source [file join $switch_ac::root benches tuning.tcl]
source [file join $switch_ac::root sizing tank_formula.tcl]

# Reads an .ac file of pairs columns of frequency and value, returning {frequency values} rows
proc switch_ac::read_ac {path pairs} {
    if {![file isfile $path]} {
        error "tank: no .ac file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set rows {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} { continue }
        if {[llength $fields] != 2 * $pairs} {
            error "tank: $path line $line_number has [llength $fields] columns, not [expr {2 * $pairs}]"
        }
        foreach field $fields {
            if {![regexp $envelope::number $field]} {
                error "tank: $path line $line_number holds '$field', which is not a number"
            }
        }
        set values {}
        foreach {frequency value} $fields {
            if {$frequency != [lindex $fields 0]} {
                error "tank: $path line $line_number has unequal frequencies"
            }
            lappend values [expr {double($value)}]
        }
        lappend rows [list [expr {double([lindex $fields 0])}] $values]
    }
    if {[llength $rows] == 0} {
        error "tank: $path holds no rows"
    }
    return $rows
}

# Returns the row at freq, refusing a file without one
proc switch_ac::row_at {rows freq path} {
    foreach row $rows {
        if {abs([lindex $row 0] / $freq - 1) < 1e-6} {
            return $row
        }
    }
    error [format "tank: %s has no row at %.6g Hz" $path $freq]
}

# Returns the on-state Q, C_on, C_off and Con/Coff of one .ac row of on and off admittances
proc switch_ac::figures {row} {
    lassign $row freq values
    lassign $values on_re on_im off_re off_im
    set omega [expr {2 * acos(-1) * $freq}]
    if {$on_re <= 0 || $on_im <= 0 || $off_im <= 0} {
        error [format "switch_ac: at %.6g Hz the admittances on %g%+gj and off %g%+gj are not those of a lossy capacitor" \
            $freq $on_re $on_im $off_re $off_im]
    }
    set c_on [expr {$on_im / $omega}]
    set c_off [expr {$off_im / $omega}]
    return [dict create freq $freq q_on [expr {$on_im / $on_re}] c_on $c_on c_off $c_off ratio [expr {$c_on / $c_off}]]
}

# Percentage by which measured lies off formula, either way
proc switch_ac::error_pct {measured formula} {
    return [expr {100.0 * abs($measured / $formula - 1)}]
}

# Returns the net of the schematic that an extracted net name stands for. With "rc" extraction a
# net's other pieces are NET__*, so the longest schematic net that prefixes the name that way wins.
proc switch_ac::schematic_net {name nets} {
    if {$name in $nets || $name eq "0"} {
        return $name
    }
    set found ""
    foreach net $nets {
        if {[string first ${net}__ $name] == 0 && [string length $net] > [string length $found]} {
            set found $net
        }
    }
    return $found
}

# Reads a capacitor statement "Cname net net value" into {net net farads}, mapping its nets
proc switch_ac::capacitor {statement nets where} {
    set words [string tolower [regexp -all -inline {\S+} $statement]]
    if {[llength $words] != 4} {
        error "tank: $where: '$statement' is not a capacitor 'Cname net net value'"
    }
    lassign $words name first second value
    if {![regexp {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?f?$} $value - mantissa scale]} {
        error "tank: $where: $name holds '$value', which is not a capacitance"
    }
    set farads [expr {double($mantissa) * [tank::suffix_factor $scale]}]
    if {$farads < 0} {
        error "tank: $where: $name is negative, $value"
    }
    set mapped {}
    foreach net [list $first $second] {
        set schematic [schematic_net $net $nets]
        if {$schematic eq ""} {
            error "tank: $where: $name sits on net '$net', which is none of the schematic's nets"
        }
        lappend mapped $schematic
    }
    return [list {*}$mapped $farads]
}

# Returns the C statements of each subcircuit in a netlist of the cells a run simulated, by the
# subcircuit's name in lower case. A schematic run holds none, which is no wiring.
proc switch_ac::subckt_capacitors {path} {
    if {![file isfile $path]} {
        error "tank: no netlist $path of the simulated cells"
    }
    if {[catch {open $path r} handle]} {
        error "tank: cannot read $path: $handle"
    }
    set text [read $handle]
    close $handle

    # Sort the capacitors by the subcircuit that holds them
    set found [dict create]
    set current ""
    foreach statement [tank::statements $text] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $statement - name]} {
            if {$current ne ""} {
                error "tank: $path opens [string tolower $name] inside $current, the cells must be flat"
            }
            set current [string tolower $name]
            if {[dict exists $found $current]} {
                error "tank: $path defines $current twice"
            }
            dict set found $current {}
            continue
        }
        if {[regexp -nocase {^\.ends\M} $statement]} {
            set current ""
            continue
        }
        if {[regexp -nocase {^c} $statement] && $current ne ""} {
            dict lappend found $current $statement
        }
    }
    if {$current ne ""} {
        error "tank: $path ends inside $current, with no .ends"
    }
    return $found
}

# Returns each unit's wiring capacitors {net net farads} from the cells the run simulated. Only the
# C elements of each switch_unit subcircuit count.
proc switch_ac::wiring {path paths} {
    set found [subckt_capacitors $path]

    # Map each unit's capacitors onto its schematic's nets
    set result [dict create]
    foreach unit [dict keys $paths] {
        set cell [tank::read_cell [dict get $paths $unit]]
        if {![dict exists $found switch_unit_$unit]} {
            error "tank: $path holds no subcircuit switch_unit_$unit"
        }
        set capacitors {}
        foreach statement [dict get $found switch_unit_$unit] {
            lappend capacitors [capacitor $statement [tank::cell_nets $cell] "$path switch_unit_$unit"]
        }
        dict set result $unit $capacitors
    }
    return $result
}

# Returns each unit's switch resistance in ohms from one DC run of the lone switches at the gate drive.
# Each switch sits in the cell's on state, source and body at ground and gate at the supply, and the
# drain moves 10 mV either side of ground.
proc switch_ac::switch_resistance {paths corner} {
    set lines [list "* lone switches at $corner" [string trimright [sizing::corner_header $corner] \n]]
    lappend lines "Vgate gate 0 {vdd}" "Vdrive drive 0 0"
    set measures {}
    foreach unit [dict keys $paths] {
        set cell [tank::read_cell [dict get $paths $unit]]
        set instance [dict get $cell instances [dict get [tank::switch_parts $cell] switch]]
        set parameters {}
        dict for {key value} [dict get $instance parameters] {
            lappend parameters "$key=$value"
        }
        lappend lines "Xswitch$unit drain$unit gate 0 0 [dict get $instance subckt] [join $parameters]" \
            "Vsense$unit drain$unit drive 0"
        lappend measures "let current = vsense$unit#branch" "let r_on_$unit = 0.02 / (current\[0\] - current\[1\])" "print r_on_$unit"
    }
    lappend lines ".control" "set num_threads=1" "dc vdrive -0.01 0.01 0.02" {*}$measures ".endc" ".end"
    set values [sizing::spice_values [sizing::spice_run [join $lines \n]]]

    set result [dict create]
    foreach unit [dict keys $paths] {
        if {![dict exists $values r_on_$unit]} {
            error "switch_ac: the DC run of the lone switches printed no r_on_$unit"
        }
        dict set result $unit [tuning::positive "switch_unit_$unit R_on" [dict get $values r_on_$unit]]
    }
    return $result
}

# Returns the line that names the unit with the largest value of key, and the value
proc switch_ac::worst {results key} {
    set worst ""
    dict for {unit result} $results {
        if {$worst eq "" || [dict get $result $key] > [dict get $results $worst $key]} {
            set worst $unit
        }
    }
    return [format "worst %s %.2f in switch_unit_%s" $key [dict get $results $worst $key] $worst]
}

# Measures every unit and holds it against its formula; returns {lines figures}
proc switch_ac::measure {folder cells corner supply celsius} {
    variable centre
    variable units

    # Read every .ac file and the simulated cells' wiring before the DC run
    set rows [dict create]
    set paths [dict create]
    foreach unit $units {
        dict set rows $unit [read_ac [file join $folder switch_$unit] 4]
        dict set paths $unit [file join $cells switch_unit_$unit.spice]
    }
    set netlist [file join $folder cells.spice]
    set wiring [wiring $netlist $paths]
    set resistances [switch_resistance $paths $corner]

    # Compare each unit at the centre and list every row
    set lines {}
    set results [dict create]
    foreach unit $units {
        set label switch_unit_$unit
        set path [file join $folder switch_$unit]
        set formula [tank::switch_formula [dict get $paths $unit] $corner $supply $celsius [dict get $resistances $unit] $centre \
            [dict get $wiring $unit]]
        set measured [figures [row_at [dict get $rows $unit] $centre $path]]
        lappend lines [format "%s formula at %s: R_on %.3f ohm from the lone switch, C_on %.1f fF, C_off %.1f fF, Q_on %.2f, Con/Coff %.3f" \
            $label $corner [dict get $formula r_on] [expr {[dict get $formula c_on] * 1e15}] \
            [expr {[dict get $formula c_off] * 1e15}] [dict get $formula q_on] [dict get $formula ratio]]
        set total 0.0
        foreach capacitor [dict get $wiring $unit] {
            set total [expr {$total + [lindex $capacitor 2]}]
        }
        set count [llength [dict get $wiring $unit]]
        lappend lines [format "%s wiring from %s: %d %s of %.1f fF in all, moving C_on by %+.2f fF and C_off by %+.2f fF" \
            $label [file tail $netlist] $count [expr {$count == 1 ? "capacitor" : "capacitors"}] [expr {$total * 1e15}] \
            [expr {[dict get $formula c_on_wiring] * 1e15}] [expr {[dict get $formula c_off_wiring] * 1e15}]]
        foreach row [dict get $rows $unit] {
            set each [figures $row]
            lappend lines [format "%s .ac at %.0f MHz: Q_on %.2f, C_on %.1f fF, C_off %.1f fF, Con/Coff %.3f" $label \
                [expr {[dict get $each freq] / 1e6}] [dict get $each q_on] [expr {[dict get $each c_on] * 1e15}] \
                [expr {[dict get $each c_off] * 1e15}] [dict get $each ratio]]
        }
        dict set measured q_error_pct [error_pct [dict get $measured q_on] [dict get $formula q_on]]
        dict set measured ratio_error_pct [error_pct [dict get $measured ratio] [dict get $formula ratio]]
        dict set measured c_off_wiring [dict get $formula c_off_wiring]
        dict set results $unit $measured
    }
    lappend lines [worst $results q_error_pct] [worst $results ratio_error_pct]

    # Label every figure with its unit
    set figures {}
    dict for {unit result} $results {
        set label "(switch_unit_$unit)"
        lappend figures [format "q_on = %.3f %s" [dict get $result q_on] $label] \
            [format "c_on_ff = %.2f %s" [expr {[dict get $result c_on] * 1e15}] $label] \
            [format "c_off_ff = %.2f %s" [expr {[dict get $result c_off] * 1e15}] $label] \
            [format "c_off_wiring_ff = %.2f %s" [expr {[dict get $result c_off_wiring] * 1e15}] $label] \
            [format "ratio = %.4f %s" [dict get $result ratio] $label] \
            [format "q_error_pct = %.3f %s" [dict get $result q_error_pct] $label] \
            [format "ratio_error_pct = %.3f %s" [dict get $result ratio_error_pct] $label]
    }
    return [list $lines $figures]
}

# Returns the corner, supply and temperature that signoff set, checked against the model header's
proc switch_ac::corner {} {
    foreach name {SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_TEMP} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "tank: $name is not set"
        }
    }
    set corner $::env(SIGNOFF_CORNER)
    set supply [tuning::positive SIGNOFF_VDD $::env(SIGNOFF_VDD)]
    set celsius [tuning::number SIGNOFF_TEMP $::env(SIGNOFF_TEMP)]
    if {[catch {list [sizing::corner_value $corner vdd] [sizing::corner_value $corner temp]} header]} {
        error "tank: $header"
    }
    if {abs([lindex $header 0] - $supply) > 1e-9 || abs([lindex $header 1] - $celsius) > 1e-9} {
        error "tank: signoff runs $corner at $supply V and $celsius C, the model header at [lindex $header 0] V and [lindex $header 1] C"
    }
    return [list $corner $supply $celsius]
}

proc switch_ac::main {arguments} {
    variable cells
    if {[llength $arguments] > 1} {
        error "switch_ac: switch_ac_post.tcl takes at most a folder of cell schematics"
    }
    if {[llength $arguments]} {
        set cells [file normalize [lindex $arguments 0]]
    }
    lassign [corner] corner supply celsius
    lassign [measure $::env(SIGNOFF_DIR) $cells $corner $supply $celsius] lines figures

    # Print the figures only once every unit has been measured
    foreach line $lines { puts $line }
    foreach line $figures { puts $line }
}

# Run only as a script, so tests can source the procedures
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {switch_ac::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
