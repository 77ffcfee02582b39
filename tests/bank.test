# Bank bench and formula tests

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] helpers.tcl]
source [file join $::project benches varactor_ac_post.tcl]

set bank_dir [file join $::scratch bank]
file delete -force $bank_dir
file mkdir $bank_dir
set bank_cells [file join $::project tests cases bank_cells]
set bank_centre 1172e6

# Read the locked limits of the four rows
set handle [open [file join $::project signoff bank.limits.toml] r]
set bank_limits_text [read $handle]
close $handle
foreach figure {switch_ac.q_error_pct switch_ac.ratio_error_pct varactor_ac.q_error_pct varactor_ac.ratio_error_pct} {
    if {![regexp "figure = \"$figure\"\\s*\\nmax = (\\S+)" $bank_limits_text - limit]} {
        error "bank.limits.toml has no max under $figure"
    }
    set bank_limit($figure) $limit
}

# Give 1 when value lies within percent of target, printing both
proc bank_within {label value target percent} {
    set error [expr {100.0 * ($value - $target) / $target}]
    puts [format "bank %s: %.6g against %.6g, %+.3f %% (limit %g %%)" $label $value $target $error $percent]
    return [expr {abs($error) <= $percent}]
}

# Collect every value printed under a name, and the label after it
proc bank_values {output name} {
    set values {}
    foreach {- value} [regexp -all -inline -line "^$name = (\\S+)" $output] { lappend values $value }
    return $values
}
proc bank_labels {output name} {
    set labels {}
    foreach {- label} [regexp -all -inline -line "^$name = \\S+ \\((\\S+)\\)\$" $output] { lappend labels $label }
    return $labels
}

# Run a post script on a folder at tt and return {status output}
proc bank_post {script folder {cells ""} {vdd 3.3}} {
    if {$cells eq ""} { set cells $::bank_cells }
    set command [list env SIGNOFF_DIR=$folder SIGNOFF_CORNER=tt SIGNOFF_VDD=$vdd SIGNOFF_TEMP=27 \
        SIGNOFF_VCTRL_LO=0.3 SIGNOFF_VCTRL_MID=1.65 SIGNOFF_VCTRL_HI=3.0 \
        tclsh [file join $::project benches $script] $cells]
    set status [catch {exec {*}$command 2>@1} output]
    return [list $status $output]
}

# Write a file of text into a folder
proc bank_write {folder name text} {
    set handle [open [file join $folder $name] w]
    puts -nonewline $handle $text
    close $handle
}

# Read a text file
proc bank_read {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Make an empty run folder
proc bank_folder {name} {
    set folder [file join $::bank_dir $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

puts "bank: lone switch and bias resistor runs at tt on the case cells"

set bank_paths [dict create]
foreach unit {1 2 3 4} {
    dict set bank_paths $unit [file join $bank_cells switch_unit_$unit.spice]
}
set bank_resistances [switch_ac::switch_resistance $bank_paths tt]
set bank_formulas [dict create]
foreach unit {1 2 3 4} {
    dict set bank_formulas $unit [tank::switch_formula [dict get $bank_paths $unit] tt 3.3 27 [dict get $bank_resistances $unit] $bank_centre]
    puts [format "bank: switch_unit_%d formula, R_on %.4f ohm, Q_on %.3f, Con/Coff %.4f" $unit \
        [dict get $bank_formulas $unit r_on] [dict get $bank_formulas $unit q_on] [dict get $bank_formulas $unit ratio]]
}
lassign [varactor_ac::resistor [file join $bank_cells varactor_unit.spice] tt $bank_centre] bank_r_bias bank_c_resistor
set bank_varactor [tank::varactor_formula [file join $bank_cells varactor_unit.spice] tt 27 $bank_r_bias $bank_c_resistor {0.3 1.65 3.0} $bank_centre]
puts [format "bank: varactor formula, R_b %.2f ohm, Q at mid-control %.3f, Cmax/Cmin %.4f" \
    $bank_r_bias [dict get [lindex [dict get $bank_varactor points] 1] q] [dict get $bank_varactor ratio]]

# Write one switch .ac file: at the centre the formula's C_on, its Q_on times q_factor and its
# Con/Coff times ratio_factor, and at the edges the same capacitances with Q as a series R would give
proc bank_switch_file {folder unit q_factor ratio_factor {formulas ""}} {
    if {$formulas eq ""} { set formulas $::bank_formulas }
    set formula [dict get $formulas $unit]
    set q [expr {[dict get $formula q_on] * $q_factor}]
    set c_on [dict get $formula c_on]
    set c_off [expr {$c_on / ([dict get $formula ratio] * $ratio_factor)}]
    set text ""
    foreach freq {948e6 1172e6 1396e6} {
        set omega [expr {2 * acos(-1) * $freq}]
        set q_here [expr {$q * $::bank_centre / $freq}]
        set on_im [expr {$omega * $c_on}]
        set off_im [expr {$omega * $c_off}]
        append text [format " %.8e  %.8e  %.8e  %.8e  %.8e  %.8e  %.8e  %.8e \n" $freq [expr {$on_im / $q_here}] $freq $on_im \
            $freq [expr {$off_im / 1e4}] $freq $off_im]
    }
    bank_write $folder switch_$unit $text
}

# Write the netlist of the simulated cells into a folder, the case schematics unless a file is given
proc bank_netlist {folder {source ""}} {
    if {$source ne ""} {
        file copy -force $source [file join $folder cells.spice]
        return
    }
    set text "* The cells of bench switch_ac\n"
    foreach cell {switch_unit_1 switch_unit_2 switch_unit_3 switch_unit_4 varactor_unit} {
        set handle [open [file join $::bank_cells $cell.spice] r]
        append text [read $handle]
        close $handle
    }
    bank_write $folder cells.spice $text
}

# Fill a switch run folder, each unit's factors {q ratio} given in units or else 1, with the
# schematics' netlist unless a netlist file is given
proc bank_switch_folder {name {units {}} {netlist ""} {formulas ""}} {
    set folder [bank_folder $name]
    foreach unit {1 2 3 4} {
        lassign [expr {[dict exists $units $unit] ? [dict get $units $unit] : {1 1}}] q_factor ratio_factor
        bank_switch_file $folder $unit $q_factor $ratio_factor $formulas
    }
    bank_netlist $folder $netlist
    return $folder
}

puts "bank: hand points"

test bank-hand-q-on {Q_on of unit 1 at tt is 1 / (w R_on C_on) with C_on worked by hand} -body {
    # C_on: two MIMs of 2 fF/um2 over (25.4 + 0.15) um squared, in series, 652.8025 fF.
    # With 5 ohm at 1172 MHz: Q = 1 / (7.363893e9 * 5 * 652.8025e-15) = 41.6045.
    set formula [tank::switch_formula [dict get $bank_paths 1] tt 3.3 27 5.0 $bank_centre]
    set given [list [bank_within "C_on of unit 1" [dict get $formula c_on] 652.8025e-15 0.001] \
        [bank_within "Q_on of unit 1 at 5 ohm" [dict get $formula q_on] 41.6045 0.001]]

    # The DR9 switch reads 5.27 ohm, and the run's R_on gives the formula's Q in the same way
    set r_on [dict get $bank_resistances 1]
    lappend given [bank_within "R_on of the lone switch" $r_on 5.27 10] \
        [bank_within "Q_on of unit 1 at the run's R_on" [dict get $bank_formulas 1 q_on] [expr {1.0 / (7.363893e9 * $r_on * 652.8025e-15)}] 0.001]
} -result {1 1 1 1}

test bank-hand-off-switch {the off switch's drain junction and overlap at 3.3 V worked by hand} -body {
    # At the card's 30 C, the drain's 20 fingers of 4.07 um2 and 22.407 um, 20 um wide:
    #   bottom   0.831 fF/um2 * 81.4 um2 * (1 + 3.3 / 0.72468) ** -0.295 = 40.792 fF
    #   sidewall 0.08643094 fF/um * (448.14 - 400) um * (1 + 3.3 / 0.29067) ** -0.037586 = 3.786 fF
    #   gate edge 0.0547776 fF/um * 400 um * (1 + 3.3 / 0.54958) ** -0.78692 = 4.736 fF
    # in all 49.313 fF. The gate 3.3 V below the drain, with 0.2754679 fF/um and a light
    # part of 0.0449025 fF/um that the depletion under the overlap scales by 1 / 4.786: 113.966 fF.
    set kit [tank::kit tt]
    set cell [tank::read_cell [dict get $bank_paths 1]]
    set element [tank::mos $kit [dict get $cell instances xsw]]
    list [bank_within "drain junction at 3.3 V and 30 C" [tank::mos_junction $element d 3.3 30] 49.313e-15 0.01] \
        [bank_within "gate-drain overlap at -3.3 V" [tank::mos_overlap $element d -3.3] 113.966e-15 0.01] \
        [bank_within "source overlap, the same card" [tank::mos_overlap $element s -3.3] 113.966e-15 0.01]
} -result {1 1 1}

test bank-hand-varactor {the comb's junctions and Q at 1.65 V and tt worked by hand} -body {
    # One stripe: 72 um2 * 1.35 fF/um2 * (1 + 1.65 / 0.729) ** -0.44
    # + 99 um * 0.036001 fF/um * (1 + 1.65 / 0.2) ** -0.0009 = 61.32038 fF, and 62 stripes 3.801864 pF.
    # MIM: 2 fF/um2 * 150.15 um * 149.46 um = 44.882838 pF. With 1 kohm and no resistor
    # capacitance, Q = 7.363893e9 * 1000 * 3.801864e-12 * (1 + 3.801864 / 44.882838) = 30.3680.
    set formula [tank::varactor_formula [file join $bank_cells varactor_unit.spice] tt 27 1000.0 0.0 {1.65} $bank_centre]
    set point [lindex [dict get $formula points] 0]
    list [dict get $formula junctions] [bank_within "62 junctions at 1.65 V" [dict get $point c_junction] 3.801864e-12 0.01] \
        [bank_within "coupling MIM" [dict get $formula c_mim] 44.882838e-12 0.001] \
        [bank_within "Q at 1 kohm" [dict get $point q] 30.3680 0.01]
} -result {62 1 1 1}

test bank-hand-varactor-ratio {Cmax/Cmin is the series C at 0.3 V over that at 3.0 V, whichever order} -body {
    set forward [tank::varactor_formula [file join $bank_cells varactor_unit.spice] tt 27 1000.0 0.0 {0.3 3.0} $bank_centre]
    set backward [tank::varactor_formula [file join $bank_cells varactor_unit.spice] tt 27 1000.0 0.0 {3.0 0.3} $bank_centre]
    set low [dict get [lindex [dict get $forward points] 0] c]
    set high [dict get [lindex [dict get $forward points] 1] c]
    list [expr {$low > $high}] [bank_within "Cmax/Cmin" [dict get $forward ratio] [expr {$low / $high}] 1e-9] \
        [bank_within "Cmax/Cmin, points reversed" [dict get $backward ratio] [expr {$low / $high}] 1e-9]
} -result {1 1 1}

puts "bank: wiring capacitors in the switch formula"

# Give the relative difference of two values
proc bank_relative {value target} {
    return [expr {abs($value / $target - 1)}]
}

# Read the device values of a case unit at tt: the MIMs and what the off devices put on each plate
proc bank_devices {unit} {
    set kit [tank::kit tt]
    set cell [tank::read_cell [dict get $::bank_paths $unit]]
    set parts [tank::switch_parts $cell]
    set values [dict create]
    foreach mim [dict get $parts mims] plate [dict get $parts plates] {
        dict set values mim_$plate [tank::mim_capacitance $kit [dict get $cell instances $mim]]
        dict set values $plate [tank::plate_capacitance $kit $cell $parts $plate 3.3 27]
    }
    return $values
}

test bank-wiring-none {without wiring the network gives the series formula of each unit exactly} -body {
    set result {}
    foreach unit {1 2 3 4} {
        # Take the old closed form, each plate's MIM in series with its devices, a quarter of the sum
        set devices [bank_devices $unit]
        set c_on [tank::series [dict get $devices mim_a] [dict get $devices mim_b]]
        set c_off [expr {([tank::series [dict get $devices mim_a] [dict get $devices a]] \
            + [tank::series [dict get $devices mim_b] [dict get $devices b]]) / 4.0}]
        set formula [dict get $::bank_formulas $unit]
        set empty [tank::switch_formula [dict get $bank_paths $unit] tt 3.3 27 [dict get $bank_resistances $unit] $bank_centre {}]
        puts [format "bank: switch_unit_%d without wiring, C_on %.6f fF against %.6f, C_off %.6f fF against %.6f" $unit \
            [expr {[dict get $formula c_on] * 1e15}] [expr {$c_on * 1e15}] [expr {[dict get $formula c_off] * 1e15}] [expr {$c_off * 1e15}]]
        lappend result [expr {[bank_relative [dict get $formula c_on] $c_on] < 1e-12 && [bank_relative [dict get $formula c_off] $c_off] < 1e-12 \
            && [dict get $formula c_on_wiring] == 0 && [dict get $formula c_off_wiring] == 0 && $empty eq $formula}]
    }
    set result
} -result {1 1 1 1}

test bank-wiring-hand {a 42 fF capacitor across the plates of unit 1 at tt worked by hand} -body {
    # The devices of unit 1 at tt: MIMs Cm = 1305.605 fF, plate a Pa = 177.981871 fF, plate b
    # Pb = 159.203394 fF. Old formula: (Cm Pa / (Cm + Pa) + Cm Pb / (Cm + Pb)) / 4
    # = (156.629871 + 141.900298) / 4 = 74.632542 fF.
    # With X = 42 fF from a to b and the ports at +0.5 and -0.5 V, the plates solve
    #   (Cm + Pa + X) Va - X Vb = 0.5 Cm, that is 1525.586871 Va - 42 Vb = 652.8025
    #   -X Va + (Cm + Pb + X) Vb = -0.5 Cm, that is -42 Va + 1506.808394 Vb = -652.8025
    # with determinant 2297003.103, so Va = 652.8025 * 1464.808394 / 2297003.103 = 0.416295 V and
    # Vb = -652.8025 * 1483.586871 / 2297003.103 = -0.421632 V. Each port draws Cm times its drop,
    # so C_off = Cm (1 - Va + Vb) / 2 = 1305.605 * 0.162073 / 2 = 105.801978 fF.
    set devices [bank_devices 1]
    set formula [tank::switch_formula [dict get $bank_paths 1] tt 3.3 27 5.0 $bank_centre {{a b 42e-15}}]
    list [bank_within "plate a of unit 1" [dict get $devices a] 177.981871e-15 1e-5] \
        [bank_within "plate b of unit 1" [dict get $devices b] 159.203394e-15 1e-5] \
        [bank_within "C_off with 42 fF across the plates" [dict get $formula c_off] 105.801978e-15 1e-5] \
        [bank_within "its wiring share" [dict get $formula c_off_wiring] [expr {(105.801978 - 74.632542) * 1e-15}] 1e-4] \
        [bank_within "C_on, the plates joined by R_on" [dict get $formula c_on] 652.8025e-15 0.01]
} -result {1 1 1 1 1}

test bank-wiring-one-plate {26 fF to ground on one plate only counts on that plate, either plate} -body {
    # Without a capacitor across the plates each half stays a series pair:
    #   on a, (Cm (Pa + 26) / (Cm + Pa + 26) + Cm Pb / (Cm + Pb)) / 4 = (176.418963 + 141.900298) / 4 = 79.579815 fF
    #   on b, (Cm Pa / (Cm + Pa) + Cm (Pb + 26) / (Cm + Pb + 26)) / 4 = (156.629871 + 162.195543) / 4 = 79.706354 fF
    set result {}
    foreach {label wiring expected} {
        "26 fF from a to vss" {{a vss 26e-15}} 79.579815
        "26 fF from vss to a" {{vss a 26e-15}} 79.579815
        "26 fF from b to vss" {{b vss 26e-15}} 79.706354
        "26 fF from the simulator's ground to b" {{0 b 26e-15}} 79.706354
    } {
        set formula [tank::switch_formula [dict get $bank_paths 1] tt 3.3 27 5.0 $bank_centre $wiring]
        lappend result [bank_within "C_off with $label" [dict get $formula c_off] [expr {$expected * 1e-15}] 1e-5]
    }
    set result
} -result {1 1 1 1}

test bank-wiring-ports {a capacitor between the ports adds its value to both states, one between grounds adds nothing} -body {
    set plain [tank::switch_formula [dict get $bank_paths 1] tt 3.3 27 5.0 $bank_centre]
    set ports [tank::switch_formula [dict get $bank_paths 1] tt 3.3 27 5.0 $bank_centre {{outp outn 10e-15}}]
    set grounds [tank::switch_formula [dict get $bank_paths 1] tt 3.3 27 5.0 $bank_centre {{vdd vss 10e-15} {sel gate 5e-15}}]
    list [bank_within "C_off with 10 fF across the ports" [dict get $ports c_off] [expr {[dict get $plain c_off] + 10e-15}] 1e-6] \
        [bank_within "C_on with 10 fF across the ports" [dict get $ports c_on] [expr {[dict get $plain c_on] + 10e-15}] 0.01] \
        [expr {abs([dict get $grounds c_off_wiring]) < 1e-24 && abs([dict get $grounds c_on_wiring]) < 1e-24}]
} -result {1 1 1}

test bank-wiring-refused {a wiring capacitor on an unknown net, negative, or not a triple is refused} -body {
    set result {}
    foreach wiring {{{a a_n120_33# 1e-15}} {{a b -1e-15}} {{a b}} {{a b 4.2x}}} {
        set status [catch {tank::switch_formula [dict get $bank_paths 1] tt 3.3 27 5.0 $bank_centre $wiring} message]
        puts "bank: wiring $wiring, $message"
        lappend result $status
    }
    set status [catch {tank::switch_formula [dict get $bank_paths 1] tt 3.3 27 0 $bank_centre} message]
    puts "bank: R_on 0, $message"
    lappend result $status
} -result {1 1 1 1 1}

puts "bank: junctions and wiring in the varactor formula"

set bank_pair [file join $::project tests cases varactor_wiring pair.spice]

# Write a varactor case cell after a string map on the two-junction case, returning its path
proc bank_pair_cell {name map} {
    set folder [bank_folder pair_$name]
    bank_write $folder varactor_unit.spice [string map $map [bank_read $::bank_pair]]
    return [file join $folder varactor_unit.spice]
}

# Give the formula's first point at 1.65 V, 1 kohm and no resistor capacitance
proc bank_varactor_point {path {wiring {}}} {
    set formula [tank::varactor_formula $path tt 27 1000.0 0.0 {1.65} $::bank_centre $wiring]
    return [lindex [dict get $formula points] 0]
}

test bank-varactor-junctions {every junction of a unit counts, one alone or two unequal ones} -body {
    # The solid junction of 7056 um2 and 336 um gives 5.672886 pF at 1.65 V, the stripe of 72 um2
    # and 99 um 61.32038 fF, so the pair sums to 5.734207 pF.
    set pair [bank_varactor_point $bank_pair]
    set solid [bank_varactor_point [bank_pair_cell solid [list "XD2 vss k sky130_fd_pr__diode_pw2nd_05v5 area=72 perim=99\n" ""]]]
    set stripe [bank_varactor_point [bank_pair_cell stripe [list "XD1 vss k sky130_fd_pr__diode_pw2nd_05v5 area=7056 perim=336\n" ""]]]
    list [bank_within "the pair at 1.65 V" [dict get $pair c_junction] 5.734207e-12 0.01] \
        [bank_within "the solid junction alone" [dict get $solid c_junction] 5.672886e-12 0.01] \
        [bank_within "the stripe alone" [dict get $stripe c_junction] 61.32038e-15 0.01]
} -result {1 1 1}

test bank-varactor-parts-refused {a junction off vss or off the MIM's plate, or a unit without its parts, is refused} -body {
    set result {}
    foreach {name map pattern} {
        anode_vctrl {"XD2 vss k" "XD2 vctrl k"} {the diode xd2 must have its cathode on the MIM's bottom plate k and its anode on vss}
        anode_plate {"XD1 vss k" "XD1 k k"} {the diode xd1 must have its cathode}
        reversed {"XD2 vss k" "XD2 k vss"} {the diode xd2 must have its cathode}
        cathode_out {"XD1 vss k" "XD1 vss out"} {the diode xd1 must have its cathode}
        two_mims {"XR k" "XC2 out k sky130_fd_pr__cap_mim_m3_1 w=10 l=10\nXR k"} {holds 2 instances of \*cap_mim\*}
        no_resistor {"XR k vctrl vss sky130_fd_pr__res_high_po_1p41 l=1.0\n" ""} {holds 0 instances of \*res_\*}
        resistor_off {"XR k vctrl vss" "XR k vss vss"} {the bias resistor must join k to vctrl}
        mim_on_vss {"XC out k" "XC vss k"} {the MIM must have its top plate on a port other than vss and vctrl}
    } {
        set status [catch {bank_varactor_point [bank_pair_cell $name $map]} message]
        puts "bank: varactor case $name, $message"
        lappend result $status [regexp $pattern $message]
    }

    # Take away every junction
    set status [catch {bank_varactor_point [bank_pair_cell none [list \
        "XD1 vss k sky130_fd_pr__diode_pw2nd_05v5 area=7056 perim=336\n" "" \
        "XD2 vss k sky130_fd_pr__diode_pw2nd_05v5 area=72 perim=99\n" ""]]} message]
    puts "bank: varactor case none, $message"
    lappend result $status [regexp {holds no instance of \*diode_\*, a varactor unit holds one or more} $message]
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1}

test bank-varactor-wiring-none {no wiring, or wiring only between grounds or on one net, leaves the series formula} -body {
    # With J the junctions and M the MIM, C = M J / (M + J) and Q = w R_b J (1 + J / M)
    set path [file join $bank_cells varactor_unit.spice]
    set plain [tank::varactor_formula $path tt 27 1000.0 0.0 {1.65} $bank_centre]
    set point [lindex [dict get $plain points] 0]
    set junction [dict get $point c_junction]
    set mim [dict get $plain c_mim]
    set omega [expr {2 * acos(-1) * $bank_centre}]
    set grounds [bank_varactor_point $path {{vctrl vss 10e-15} {0 vctrl 5e-15} {k k 3e-15} {out out 2e-15}}]
    list [expr {[bank_relative [dict get $point c] [tank::series $mim $junction]] < 1e-12}] \
        [expr {[bank_relative [dict get $point q] [expr {$omega * 1000 * $junction * (1 + $junction / $mim)}]] < 1e-12}] \
        [dict get $plain wiring_behind] [dict get $plain wiring_across] [dict get $plain wiring_out] \
        [expr {[dict get $grounds c] == [dict get $point c] && [dict get $grounds q] == [dict get $point q]}]
} -result {1 1 0.0 0.0 0.0 1}

test bank-varactor-wiring-hand {1 pF behind the MIM, across it or across the unit each moves C and Q as worked by hand} -body {
    # The comb at 1.65 V, 1 kohm and no resistor capacitance: J = 3801.8636 fF, M = 44882.838 fF,
    # C = M J / (M + J) = 3504.9702 fF and Q = 30.3680.
    #   behind, k to vss: C_inner = 4801.8636 fF, C = 44882.838 * 4801.8636 / 49684.7016 = 4337.7792 fF,
    #     Q = 7.363893e9 * 1000 * 4.8018636e-12 * (1 + 4801.8636 / 44882.838) = 39.1435
    #   across, out to k: C_m = 45882.838 fF, C = 45882.838 * 3801.8636 / 49684.7016 = 3510.9457 fF,
    #     Q = 7.363893e9 * 1000 * 3.8018636e-12 * (1 + 3801.8636 / 45882.838) = 30.3163
    #   across the unit, out to vss: C = 3504.9702 + 1000 = 4504.9702 fF,
    #     Q = 30.3680 * 4504.9702 / 3504.9702 = 39.0323
    set path [file join $bank_cells varactor_unit.spice]
    set result {}
    foreach {label wiring c q} {
        "behind, k to vss" {{k vss 1e-12}} 4337.7792 39.1435
        "behind, vctrl to k" {{vctrl k 1e-12}} 4337.7792 39.1435
        "across, out to k" {{out k 1e-12}} 3510.9457 30.3163
        "across, k to out" {{k out 1e-12}} 3510.9457 30.3163
        "across the unit, out to vss" {{out vss 1e-12}} 4504.9702 39.0323
        "across the unit, the simulator's ground to out" {{0 out 1e-12}} 4504.9702 39.0323
    } {
        set point [bank_varactor_point $path $wiring]
        lappend result [bank_within "C with 1 pF $label" [dict get $point c] [expr {$c * 1e-15}] 1e-5] \
            [bank_within "Q with 1 pF $label" [dict get $point q] $q 1e-4]
    }
    set result
} -result {1 1 1 1 1 1 1 1 1 1 1 1}

test bank-varactor-wiring-refused {a wiring capacitor on an unknown net, negative, or not a triple, or a bad R_b, is refused} -body {
    set path [file join $bank_cells varactor_unit.spice]
    set result {}
    foreach {wiring pattern} {
        {{k a_n3_7# 1e-15}} {has no net 'a_n3_7#' for the wiring capacitor}
        {{k vss -1e-15}} {is negative}
        {{k vss}} {is not \{net net farads\}}
        {{k vss 4.2x}} {'4.2x' is not a number}
    } {
        set status [catch {bank_varactor_point $path $wiring} message]
        puts "bank: varactor wiring $wiring, $message"
        lappend result $status [regexp $pattern $message]
    }

    # Refuse a net of the cell that is neither plate of the MIM nor AC ground
    set status [catch {bank_varactor_point [bank_pair_cell body {"XR k vctrl vss" "XR k vctrl body"}] {{k body 1e-15}}} message]
    puts "bank: varactor wiring to the resistor's body, $message"
    lappend result $status [regexp {reaches body, which is neither plate of the MIM nor AC ground} $message]

    # Refuse a bad R_b or resistor capacitance
    foreach {r_bias c_resistor pattern} {
        0 0 {R_b 0.0 ohm is not positive}
        1000 -1e-15 {capacitance -1e-15 F is negative}
        1k2 0 {'1k2' is not a number}
    } {
        set status [catch {tank::varactor_formula $path tt 27 $r_bias $c_resistor {1.65} $bank_centre} message]
        puts "bank: R_b $r_bias and $c_resistor F, $message"
        lappend result $status [regexp $pattern $message]
    }
    set result
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1}

puts "bank: switch post on written .ac files"

test bank-switch-exact {.ac files at the formula give every unit's figures with errors near zero, labelled in order} -body {
    lassign [bank_post switch_ac_post.tcl [bank_switch_folder exact]] status output
    puts "bank: q_error_pct [bank_values $output q_error_pct]"
    set near 1
    foreach value [concat [bank_values $output q_error_pct] [bank_values $output ratio_error_pct]] {
        if {$value > 0.01} { set near 0 }
    }
    list $status [llength [bank_values $output q_on]] $near [bank_labels $output ratio] \
        [bank_within "c_on_ff of unit 1" [lindex [bank_values $output c_on_ff] 0] 652.80 0.01] \
        [bank_values $output c_off_wiring_ff] [bank_labels $output c_off_wiring_ff]
} -result {0 4 1 {switch_unit_1 switch_unit_2 switch_unit_3 switch_unit_4} 1 {0.00 0.00 0.00 0.00} {switch_unit_1 switch_unit_2 switch_unit_3 switch_unit_4}}

test bank-switch-past-limit {Q and Con/Coff 25.1 % either side of the formula print past the limit, 24.9 % inside} -body {
    set result {}
    foreach {name high low} {past 1.251 0.749 inside 1.249 0.751} {
        set folder [bank_switch_folder $name [dict create 1 [list $high 1] 2 [list $low 1] 3 [list 1 $high] 4 [list 1 $low]]]
        lassign [bank_post switch_ac_post.tcl $folder] status output
        set q [bank_values $output q_error_pct]
        set ratio [bank_values $output ratio_error_pct]
        puts "bank: $name, q_error_pct $q, ratio_error_pct $ratio"
        lappend result $status \
            [expr {[lindex $q 0] > $bank_limit(switch_ac.q_error_pct)}] [expr {[lindex $q 1] > $bank_limit(switch_ac.q_error_pct)}] \
            [expr {[lindex $ratio 2] > $bank_limit(switch_ac.ratio_error_pct)}] [expr {[lindex $ratio 3] > $bank_limit(switch_ac.ratio_error_pct)}] \
            [expr {abs([lindex $q 0] - 100 * abs($high - 1)) < 0.01 && abs([lindex $ratio 3] - 100 * abs($low - 1)) < 0.01}]
    }
    set result
} -result {0 1 1 1 1 1 0 0 0 0 0 1}

test bank-switch-worst-order {the worst unit is named and printed whichever end of the bank it is} -body {
    set result {}
    foreach {name first last} {worst_last 1.10 1.20 worst_first 1.20 1.10} {
        set folder [bank_switch_folder $name [dict create 1 [list $first [expr {2 - $first}]] 4 [list $last [expr {2 - $last}]]]]
        lassign [bank_post switch_ac_post.tcl $folder] status output
        set q [bank_values $output q_error_pct]
        puts "bank: $name, q_error_pct $q"
        lappend result $status [format %.2f [tcl::mathfunc::max {*}$q]] \
            [regexp -line -inline {^worst q_error_pct .*$} $output] [regexp -line -inline {^worst ratio_error_pct .*$} $output]
    }
    set result
} -result {0 20.00 {{worst q_error_pct 20.00 in switch_unit_4}} {{worst ratio_error_pct 20.00 in switch_unit_4}} 0 20.00 {{worst q_error_pct 20.00 in switch_unit_1}} {{worst ratio_error_pct 20.00 in switch_unit_1}}}

test bank-switch-missing {a missing .ac file fails and prints no figure} -body {
    set folder [bank_switch_folder missing]
    file delete [file join $folder switch_3]
    lassign [bank_post switch_ac_post.tcl $folder] status output
    list $status [llength [bank_values $output q_error_pct]] [regexp {no .ac file \S+switch_3} $output]
} -result {1 0 1}

test bank-switch-garbled {a garbled .ac file fails and prints no figure} -body {
    set folder [bank_switch_folder garbled]
    file copy -force [file join $::project tests cases bank_garbled switch_2] $folder
    lassign [bank_post switch_ac_post.tcl $folder] status output
    list $status [llength [bank_values $output q_error_pct]] [regexp {switch_2 line 2 holds '6.7e-0x3', which is not a number} $output]
} -result {1 0 1}

test bank-switch-columns {an .ac file of seven columns fails} -body {
    set folder [bank_switch_folder columns]
    bank_write $folder switch_4 "1.172e9 1e-4 1.172e9 5e-3 1.172e9 1e-6 1.172e9\n"
    lassign [bank_post switch_ac_post.tcl $folder] status output
    list $status [llength [bank_values $output q_error_pct]] [regexp {7 columns, not 8} $output]
} -result {1 0 1}

test bank-switch-no-centre {an .ac file without a row at 1172 MHz fails} -body {
    set folder [bank_switch_folder no_centre]
    set handle [open [file join $folder switch_1] r]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    bank_write $folder switch_1 "[lindex $lines 0]\n[lindex $lines 2]\n"
    lassign [bank_post switch_ac_post.tcl $folder] status output
    list $status [llength [bank_values $output q_error_pct]] [regexp {switch_1 has no row at 1.172e\+09 Hz} $output]
} -result {1 0 1}

test bank-switch-not-capacitor {an off admittance of negative susceptance fails} -body {
    set folder [bank_switch_folder inductive]
    bank_switch_file $folder 2 1 -1
    lassign [bank_post switch_ac_post.tcl $folder] status output
    list $status [llength [bank_values $output q_error_pct]] [regexp {not those of a lossy capacitor} $output]
} -result {1 0 1}

test bank-switch-bare-cell {a switch without drawn junctions fails} -body {
    set cells [bank_folder bare_cells]
    foreach unit {1 2 3 4} {
        file copy [dict get $bank_paths $unit] $cells
    }
    set handle [open [file join $cells switch_unit_3.spice] r]
    set text [read $handle]
    close $handle
    regsub {(XSB[^\n]*) ad=\S+ pd=\S+} $text {\1} text
    bank_write $cells switch_unit_3.spice $text
    lassign [bank_post switch_ac_post.tcl [bank_switch_folder bare] $cells] status output
    list $status [llength [bank_values $output q_error_pct]] [regexp {xsb carries no ad, pd} $output]
} -result {1 0 1}

test bank-switch-corner-mismatch {a supply that differs from the model header's fails} -body {
    lassign [bank_post switch_ac_post.tcl [bank_switch_folder mismatch] "" 3.0] status output
    list $status [llength [bank_values $output q_error_pct]] [regexp {signoff runs tt at 3.0 V and 27.0 C, the model header at 3.3 V} $output]
} -result {1 0 1}

test bank-switch-no-folder {a run without SIGNOFF_DIR fails} -body {
    set status [catch {exec env -u SIGNOFF_DIR tclsh [file join $::project benches switch_ac_post.tcl] 2>@1} output]
    list $status [regexp {SIGNOFF_DIR is not set} $output]
} -result {1 1}

puts "bank: switch post on written netlists"

set bank_wiring_case [file join $::project tests cases bank_wiring cells.spice]

# Fill a switch folder whose netlist is the wiring case after a string map
proc bank_wiring_folder {name map} {
    set folder [bank_switch_folder $name]
    bank_write $folder cells.spice [string map $map [bank_read $::bank_wiring_case]]
    return $folder
}

test bank-switch-wiring {the wiring case's capacitors reach the formula, rc pieces and suffixes read as written} -body {
    # List the case's capacitors by hand, on the schematic's nets and in farads
    set wiring [dict create 1 {{a b 42e-15}} 2 {{a vss 26e-15} {vdd vss 12.65e-15}} 3 {{0 b 26e-15}} \
        4 {{a b 21e-15} {a b 21e-15} {a outp 56.5e-15} {gate a 20e-15}}]
    set formulas [dict create]
    set expected {}
    foreach unit {1 2 3 4} {
        set formula [tank::switch_formula [dict get $bank_paths $unit] tt 3.3 27 [dict get $bank_resistances $unit] $bank_centre \
            [dict get $wiring $unit]]
        dict set formulas $unit $formula
        lappend expected [format %.2f [expr {[dict get $formula c_off_wiring] * 1e15}]]
    }
    lassign [bank_post switch_ac_post.tcl [bank_switch_folder wiring {} $bank_wiring_case $formulas]] status output
    foreach line [regexp -all -inline -line {^switch_unit_\d wiring .*$} $output] { puts "bank: $line" }
    set moved [regexp {^switch_unit_4 wiring from cells.spice: 4 capacitors of 118.5 fF in all, moving C_on by \+13.77 fF} \
        [lindex [regexp -all -inline -line {^switch_unit_4 wiring .*$} $output] 0]]
    set near 1
    foreach value [concat [bank_values $output q_error_pct] [bank_values $output ratio_error_pct]] {
        if {$value > 0.01} { set near 0 }
    }
    puts "bank: c_off_wiring_ff [bank_values $output c_off_wiring_ff] against $expected"
    list $status $near [expr {[bank_values $output c_off_wiring_ff] eq $expected}] [lindex $expected 0] \
        [expr {[lindex $expected 1] != [lindex $expected 2]}] $moved
} -result {0 1 1 31.17 1 1}

test bank-switch-wiring-ignored {the plain formula against the wiring case puts the wiring in the errors} -body {
    lassign [bank_post switch_ac_post.tcl [bank_switch_folder wiring_plain {} $bank_wiring_case]] status output
    set ratio [bank_values $output ratio_error_pct]
    puts "bank: ratio_error_pct $ratio"
    list $status [expr {[lindex $ratio 0] > 25}] [expr {[lindex $ratio 1] > 1}]
} -result {0 1 1}

test bank-switch-netlist-missing {a run without its netlist of cells fails and prints no figure} -body {
    set folder [bank_switch_folder netlist_missing]
    file delete [file join $folder cells.spice]
    lassign [bank_post switch_ac_post.tcl $folder] status output
    set result [list $status [llength [bank_values $output q_error_pct]] [regexp {no netlist \S+cells.spice of the simulated cells} $output]]
    file mkdir [file join $folder cells.spice]
    lassign [bank_post switch_ac_post.tcl $folder] status output
    lappend result $status [llength [bank_values $output q_error_pct]]
} -result {1 0 1 1 0}

test bank-switch-netlist-garbled {a garbled capacitor value fails and prints no figure} -body {
    set folder [bank_switch_folder netlist_garbled {} [file join $::project tests cases bank_garbled cells.spice]]
    lassign [bank_post switch_ac_post.tcl $folder] status output
    list $status [llength [bank_values $output q_error_pct]] [regexp {switch_unit_2: cw0 holds '2.6e-1x4', which is not a capacitance} $output]
} -result {1 0 1}

test bank-switch-netlist-refused {capacitor lines that cannot be read or mapped fail and print no figure} -body {
    set result {}
    foreach {name map pattern} {
        unmapped {"Cw0 a vss" "Cw0 a_n120_33# vss"} {switch_unit_2: cw0 sits on net 'a_n120_33#', which is none of the schematic's nets}
        piece_of_none {"Cw1 a__3 b" "Cw1 a3__3 b"} {switch_unit_4: cw1 sits on net 'a3__3'}
        extra_word {"Cw0 a b 42f" "Cw0 a b 42f m=2"} {switch_unit_1: 'Cw0 a b 42f m=2' is not a capacitor}
        short {"Cw0 a b 42f" "Cw0 a b"} {switch_unit_1: 'Cw0 a b' is not a capacitor}
        negative {"Cw0 a b 42f" "Cw0 a b -42f"} {switch_unit_1: cw0 is negative}
        unknown_suffix {"0.026p" "0.026x"} {switch_unit_3: cw0 holds '0.026x', which is not a capacitance}
        parameter {"0.026p" "{cw}"} {switch_unit_3: cw0 holds '\{cw\}'}
        no_unit {".subckt switch_unit_3" ".subckt switch_unit_5"} {holds no subcircuit switch_unit_3}
        twice {"switch_unit_2 outp" "switch_unit_1 outp"} {defines switch_unit_1 twice}
        unended {".ends switch_unit_4" ""} {ends inside switch_unit_4, with no .ends}
    } {
        lassign [bank_post switch_ac_post.tcl [bank_wiring_folder netlist_$name $map]] status output
        puts "bank: netlist $name, status $status, [lindex [regexp -inline -line {^tank: .*$} $output] 0]"
        lappend result $status [llength [bank_values $output q_error_pct]] [regexp $pattern $output]
    }
    set result
} -result {1 0 1 1 0 1 1 0 1 1 0 1 1 0 1 1 0 1 1 0 1 1 0 1 1 0 1 1 0 1}

puts "bank: varactor post on written .ac files"

# Fill a varactor run folder: each point's formula C times its c_factor, and at mid-control the
# formula's Q times q_factor, with the schematics' netlist unless a netlist file is given
proc bank_varactor_folder {name {q_factor 1} {c_factors {lo 1 mid 1 hi 1}} {netlist ""} {formula ""}} {
    if {$formula eq ""} { set formula $::bank_varactor }
    set folder [bank_folder $name]
    foreach point {lo mid hi} entry [dict get $formula points] {
        set c [expr {[dict get $entry c] * [dict get $c_factors $point]}]
        set q [expr {[dict get $entry q] * ($point eq "mid" ? $q_factor : 1)}]
        set text ""
        foreach freq {948e6 1172e6 1396e6} {
            set im [expr {2 * acos(-1) * $freq * $c}]
            set q_here [expr {$q * $freq / $::bank_centre}]
            append text [format " %.8e  %.8e  %.8e  %.8e \n" $freq [expr {$im / $q_here}] $freq $im]
        }
        bank_write $folder varactor_$point $text
    }
    bank_netlist $folder $netlist
    return $folder
}

test bank-varactor-exact {.ac files at the formula give errors near zero, and the schematics no wiring} -body {
    lassign [bank_post varactor_ac_post.tcl [bank_varactor_folder exact]] status output
    list $status [expr {[bank_values $output q_error_pct] < 0.01}] [expr {[bank_values $output ratio_error_pct] < 0.01}] \
        [bank_within "varactor Q at mid-control" [bank_values $output q_mid] [dict get [lindex [dict get $bank_varactor points] 1] q] 0.01] \
        [concat [bank_values $output wiring_behind_ff] [bank_values $output wiring_across_ff] [bank_values $output wiring_out_ff]] \
        [regexp -line {^varactor_unit wiring from cells.spice: 0 capacitors, 0.00 fF behind C_MIM} $output]
} -result {0 1 1 1 {0.00 0.00 0.00} 1}

test bank-varactor-past-limit {Q and Cmax/Cmin 25.1 % either side of the formula print past the limit, 24.9 % inside} -body {
    set result {}
    # Scale Cmax at 0.3 V, and below the formula also mid-control's C so that it stays between the ends
    foreach {name q_factor factors} {
        above 1.251 {lo 1.251 mid 1 hi 1} below 0.749 {lo 0.749 mid 0.9 hi 1}
        inside_above 1.249 {lo 1.249 mid 1 hi 1} inside_below 0.751 {lo 0.751 mid 0.9 hi 1}
    } {
        lassign [bank_post varactor_ac_post.tcl [bank_varactor_folder $name $q_factor $factors]] status output
        set q [bank_values $output q_error_pct]
        set ratio [bank_values $output ratio_error_pct]
        puts "bank: varactor $name, q_error_pct $q, ratio_error_pct $ratio"
        lappend result $status [expr {$q > $bank_limit(varactor_ac.q_error_pct)}] [expr {$ratio > $bank_limit(varactor_ac.ratio_error_pct)}]
    }
    set result
} -result {0 1 1 0 1 1 0 0 0 0 0 0}

test bank-varactor-order {Cmax and Cmin are picked whichever end of the control range holds them} -body {
    set result {}
    foreach {name factors} {forward {lo 1 mid 1 hi 1} reversed {lo 0.5 mid 1 hi 2.5}} {
        lassign [bank_post varactor_ac_post.tcl [bank_varactor_folder $name 1 $factors]] status output
        set cmax [bank_values $output cmax_pf]
        set cmin [bank_values $output cmin_pf]
        puts "bank: varactor $name, cmax_pf $cmax, cmin_pf $cmin"
        lappend result $status [regexp -line -inline {^varactor_unit .ac: Cmax at \S+, Cmin at \S+$} $output] \
            [expr {abs([bank_values $output ratio] - $cmax / $cmin) < 1e-3}]
    }
    set result
} -result {0 {{varactor_unit .ac: Cmax at lo, Cmin at hi}} 1 0 {{varactor_unit .ac: Cmax at hi, Cmin at lo}} 1}

test bank-varactor-missing {a missing .ac file fails and prints no figure} -body {
    set folder [bank_varactor_folder missing]
    file delete [file join $folder varactor_mid]
    lassign [bank_post varactor_ac_post.tcl $folder] status output
    list $status [llength [bank_values $output q_error_pct]] [regexp {no .ac file \S+varactor_mid} $output]
} -result {1 0 1}

test bank-varactor-garbled {a garbled .ac file fails and prints no figure} -body {
    set folder [bank_varactor_folder garbled]
    file copy -force [file join $::project tests cases bank_garbled varactor_hi] $folder
    lassign [bank_post varactor_ac_post.tcl $folder] status output
    list $status [llength [bank_values $output q_error_pct]] [regexp {varactor_hi line 3 holds 'nan', which is not a number} $output]
} -result {1 0 1}

test bank-varactor-no-control {a run without its control voltage fails} -body {
    set folder [bank_varactor_folder no_control]
    set status [catch {exec env SIGNOFF_DIR=$folder SIGNOFF_CORNER=tt SIGNOFF_VDD=3.3 SIGNOFF_TEMP=27 SIGNOFF_VCTRL_LO=0.3 \
        SIGNOFF_VCTRL_HI=3.0 tclsh [file join $::project benches varactor_ac_post.tcl] $bank_cells 2>@1} output]
    list $status [llength [bank_values $output q_error_pct]] [regexp {SIGNOFF_VCTRL_MID is not set} $output]
} -result {1 0 1}

puts "bank: varactor post on written netlists"

set bank_varactor_wiring_case [file join $::project tests cases varactor_wiring cells.spice]
set bank_varactor_wiring [list {k out 1.9e-12} {k vctrl 1e-13} {vss k 800e-15} {out vctrl 5e-15} {out vss 1.5e-14} {vctrl vss 8.85457e-15}]
set bank_varactor_wired [tank::varactor_formula [file join $bank_cells varactor_unit.spice] tt 27 $bank_r_bias $bank_c_resistor \
    {0.3 1.65 3.0} $bank_centre $bank_varactor_wiring]

# Fill a varactor folder at the wired formula whose netlist is the wiring case after a string map
proc bank_varactor_wiring_folder {name map} {
    set folder [bank_varactor_folder $name 1 {lo 1 mid 1 hi 1} "" $::bank_varactor_wired]
    bank_write $folder cells.spice [string map $map [bank_read $::bank_varactor_wiring_case]]
    return $folder
}

test bank-varactor-wiring {the wiring case's capacitors reach the formula in their places and print} -body {
    lassign [bank_post varactor_ac_post.tcl [bank_varactor_wiring_folder wiring {}]] status output
    set line [lindex [regexp -all -inline -line {^varactor_unit wiring .*$} $output] 0]
    puts "bank: $line"
    list $status [expr {[bank_values $output q_error_pct] < 0.01}] [expr {[bank_values $output ratio_error_pct] < 0.01}] \
        [bank_values $output wiring_behind_ff] [bank_values $output wiring_across_ff] [bank_values $output wiring_out_ff] \
        [regexp {^varactor_unit wiring from cells.spice: 6 capacitors, 900.00 fF behind C_MIM, 1900.00 fF across it and 20.00 fF across the unit$} $line]
} -result {0 1 1 900.00 1900.00 20.00 1}

test bank-varactor-wiring-ignored {the plain formula against the wiring case puts the wiring in the errors} -body {
    lassign [bank_post varactor_ac_post.tcl [bank_varactor_folder wiring_plain 1 {lo 1 mid 1 hi 1} $bank_varactor_wiring_case]] status output
    set q [bank_values $output q_error_pct]
    set ratio [bank_values $output ratio_error_pct]
    puts "bank: varactor against the wiring case, q_error_pct $q, ratio_error_pct $ratio"
    list $status [expr {$q > 1}] [expr {$ratio > 1}]
} -result {0 1 1}

test bank-varactor-netlist-missing {a run without its netlist of cells fails and prints no figure} -body {
    set folder [bank_varactor_folder netlist_missing]
    file delete [file join $folder cells.spice]
    lassign [bank_post varactor_ac_post.tcl $folder] status output
    list $status [llength [bank_values $output q_error_pct]] [regexp {no netlist \S+cells.spice of the simulated cells} $output]
} -result {1 0 1}

test bank-varactor-netlist-refused {capacitor lines that cannot be read or mapped fail and print no figure} -body {
    set result {}
    foreach {name map pattern} {
        unknown_net {"Cw1 k vctrl" "Cw1 a_n3_7# vctrl"} {varactor_unit: cw1 sits on net 'a_n3_7#', which is none of the schematic's nets}
        garbled {"800fF" "8.0e-1x3"} {varactor_unit: cw2 holds '8.0e-1x3', which is not a capacitance}
        negative {"1.9p" "-1.9p"} {varactor_unit: cw0 is negative}
        short {"Cw0 k out 1.9p" "Cw0 k out"} {varactor_unit: 'Cw0 k out' is not a capacitor}
        no_unit {".subckt varactor_unit" ".subckt varactor_comb"} {holds no subcircuit varactor_unit}
        unended {".ends varactor_unit" ""} {ends inside varactor_unit, with no .ends}
    } {
        lassign [bank_post varactor_ac_post.tcl [bank_varactor_wiring_folder netlist_$name $map]] status output
        puts "bank: varactor netlist $name, status $status, [lindex [regexp -inline -line {^tank: .*$} $output] 0]"
        lappend result $status [llength [bank_values $output q_error_pct]] [regexp $pattern $output]
    }
    set result
} -result {1 0 1 1 0 1 1 0 1 1 0 1 1 0 1 1 0 1}

# Write a bench deck as signoff assembles it at tt on the case cells, or on a netlist file given
proc bank_deck {name bench {netlist ""}} {
    set handle [open [file join $::project benches $bench.sp] r]
    set text [read $handle]
    close $handle
    if {![regexp {name = "tt"\n(?:[^\[\n]*\n)*?params = \{([^\}]*)\}} $::bank_limits_text - params]} {
        error "bank.limits.toml has no parameters for tt"
    }
    set lines [list "* $bench at tt" [sizing::corner_header tt]]
    foreach pair [split $params ,] {
        lassign [split $pair =] key value
        lappend lines ".param [string trim $key]=[string trim $value]"
    }
    lappend lines ".include cells.spice"
    lappend lines [join [lrange [split $text \n] 1 end] \n]
    set folder [bank_folder $name]
    bank_netlist $folder $netlist
    bank_write $folder run.sp [join $lines \n]
    bank_write $folder .spiceinit "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=10\n"
    return $folder
}

# Run ngspice on a deck folder, refusing a run that reported an error
proc bank_spice {folder} {
    if {[catch {exec sh -c {cd "$1" && SPICE_USERINIT_DIR="$1" exec ngspice -b run.sp > run.log 2>&1} sh $folder} message]} {
        error "$folder: ngspice failed, $message"
    }
    set handle [open [file join $folder run.log] r]
    set log [read $handle]
    close $handle
    set bad [lsearch -all -inline -regexp [split $log \n] $::sizing::error_pattern]
    if {[llength $bad]} { error "$folder: ngspice reported '[string trim [lindex $bad 0]]'" }
}

puts "bank: both decks in ngspice at tt on the case cells"

test bank-deck-switch {the switch deck's .ac run agrees with the formula within 5 % in every unit} -body {
    set folder [bank_deck deck_switch switch_ac]
    set start [clock milliseconds]
    bank_spice $folder
    lassign [bank_post switch_ac_post.tcl $folder] status output
    puts "bank: switch deck and post in [expr {([clock milliseconds] - $start) / 1000.0}] s"
    foreach line [regexp -all -inline -line {^switch_unit_1 .*$} $output] { puts "bank: $line" }
    set close 1
    foreach value [concat [bank_values $output q_error_pct] [bank_values $output ratio_error_pct]] {
        if {$value > 5} { set close 0 }
    }
    list $status [llength [bank_values $output q_error_pct]] $close
} -result {0 4 1}

test bank-deck-varactor {the varactor deck's .ac run agrees with the formula within 1 %} -body {
    set folder [bank_deck deck_varactor varactor_ac]
    set start [clock milliseconds]
    bank_spice $folder
    lassign [bank_post varactor_ac_post.tcl $folder] status output
    puts "bank: varactor deck and post in [expr {([clock milliseconds] - $start) / 1000.0}] s"
    foreach line [regexp -all -inline -line {^varactor_unit formula.*$} $output] { puts "bank: $line" }
    list $status [expr {[bank_values $output q_error_pct] < 1}] [expr {[bank_values $output ratio_error_pct] < 1}]
} -result {0 1 1}

test bank-deck-varactor-wiring {the varactor deck with the wiring case spliced into the unit agrees with the formula within 1 %} -body {
    # Splice the case's capacitor statements in before the unit's .ends
    set case [bank_read $bank_varactor_wiring_case]
    regexp {\.subckt varactor_unit[^\n]*\n(.*)\.ends varactor_unit} $case - capacitors
    set text "* The cells of bench varactor_ac with the wiring case\n"
    append text [string map [list "\n.ends" "\n$capacitors.ends"] [bank_read [file join $bank_cells varactor_unit.spice]]]
    set netlist [file join [bank_folder deck_wiring_netlist] cells.spice]
    bank_write [file dirname $netlist] cells.spice $text

    set folder [bank_deck deck_varactor_wiring varactor_ac $netlist]
    bank_spice $folder
    lassign [bank_post varactor_ac_post.tcl $folder] status output
    foreach line [regexp -all -inline -line {^varactor_unit (wiring|formula).*$} $output] { puts "bank: $line" }
    puts "bank: q_error_pct [bank_values $output q_error_pct], ratio_error_pct [bank_values $output ratio_error_pct]"
    list $status [bank_values $output wiring_across_ff] [expr {[bank_values $output q_error_pct] < 1}] \
        [expr {[bank_values $output ratio_error_pct] < 1}]
} -result {0 1900.00 1 1}

cleanupTests
