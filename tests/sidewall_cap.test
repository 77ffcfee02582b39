# Sidewall stand-in tests

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] helpers.tcl]
source [file join $::project benches sidewall_cap.tcl]
foreach name {corner_header spice_run study_procedures} {
    source [file join $::project sizing $name.tcl]
}

set cases [file join $::project tests cases sidewall]
set work [file join $::scratch sidewall]
file delete -force $work
file mkdir $work

# Runs the script on one case; returns {exit-code output}
proc sidewall_exec {args} {
    command_status tclsh [file join $::project benches sidewall_cap.tcl] {*}$args
}

# Worked by hand from the kit's files: 3.6001e-11 F/m per um of perimeter at
# the netlist's scale, the corner's sw_nsd_pw_cj over 1.35e-3, and ctp 1e-5/K
# from tref 30 C
set hand [dict create \
    tt [expr {3.6001e-17 * 1.0 * (1 + 1e-5 * (27 - 30))}] \
    ss [expr {3.6001e-17 * (0.00135 + 0.0002) / 0.00135 * (1 + 1e-5 * (85 - 30))}] \
    ff [expr {3.6001e-17 * (0.00135 - 0.00022) / 0.00135 * (1 + 1e-5 * (-40 - 30))}]]

test sidewall-per-um-hand {the sidewall per um at tt, ss and ff agrees with the hand figures to 1e-6} -body {
    lmap corner {tt ss ff} {
        expr {abs([sidewall_cap::per_um $corner] / [dict get $hand $corner] - 1) < 1e-6}
    }
} -result {1 1 1}

test sidewall-convert {each junction keeps its area, loses its perimeter and gains the capacitor of its perimeter times its count} -body {
    set out [file join $work two_junctions.spice]
    lassign [sidewall_exec [file join $cases two_junctions.spice] $out] status output
    set text [splice_cell::slurp $out]
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^(XD|Csw_)} $line]} {
            lappend lines $line
        }
    }
    # The kit's 3.6001e-17 F per um moved from its tref of 30 C to 27 C, and ctp over that
    set expected [list \
        "XD1 vss k sky130_fd_pr__diode_pw2nd_05v5 perim=0 area=400" \
        [format "Csw_XD1 k vss {%.6g*sw_func_nsd_pw_cj} tc1=%.6g" [expr {3.6001e-17 * 1000 * 0.99997}] [expr {1e-5 / 0.99997}]] \
        "XD2 vss k sky130_fd_pr__diode_pw2nd_05v5 perim=0 area=100 m=2" \
        [format "Csw_XD2 k vss {%.6g*sw_func_nsd_pw_cj} tc1=%.6g" [expr {3.6001e-17 * 500 * 0.99997}] [expr {1e-5 / 0.99997}]]]
    list $status [expr {$lines eq $expected}] [regexp -line {^XR k vctrl vss} $text] [regexp -line {^C1 k vss 1e-15$} $text]
} -result {0 1 1 1}

test sidewall-convert-corner {at a corner each capacitor is its perimeter times its count times the corner's hand figure} -body {
    set out [file join $work two_junctions_ss.spice]
    lassign [sidewall_exec [file join $cases two_junctions.spice] $out ss] status output
    set per_um [dict get $hand ss]
    set expected [list [format "Csw_XD1 k vss %.6g" [expr {$per_um * 1000}]] [format "Csw_XD2 k vss %.6g" [expr {$per_um * 250 * 2}]]]
    list $status [expr {[regexp -all -inline -line {^Csw_.*$} [splice_cell::slurp $out]] eq $expected}]
} -result {0 1}

test sidewall-capacitor-corners {the stand-in's capacitor of 1000 um simulated at tt, ss and ff gives the hand figures within 1e-4} -body {
    # Second simulation of the corner terms: the deck's own corner and
    # temperature must move the capacitor as the hand figures say
    lassign [sidewall_cap::capacitor 1000 [sidewall_cap::kit_sidewall]] value coefficient
    lmap corner {tt ss ff} {
        set lines [list "* sidewall stand-in at $corner" [string trimright [sizing::corner_header $corner] \n] \
            "Csw a 0 $value $coefficient" "Va a 0 DC 0 AC 1" ".control" "set num_threads=1" "ac lin 1 1e9 1e9" \
            "let c_sw = imag(-i(va)) / (2 * pi * 1e9)" "print c_sw" ".endc" ".end"]
        set simulated [dict get [sizing::spice_values [sizing::spice_run [join $lines \n]]] c_sw]
        puts [format "stand-in of 1000 um at %s: %.5g F simulated, %.5g F by hand" $corner $simulated [expr {1000 * [dict get $hand $corner]}]]
        expr {abs($simulated / (1000 * [dict get $hand $corner]) - 1) < 1e-4}
    }
} -result {1 1 1}

test sidewall-corners-order {the stand-in's sidewall is largest at ss and least at ff, as the kit's corners order the junction} -body {
    set values [lmap corner {tt ss ff} { sidewall_cap::per_um $corner }]
    lassign $values tt ss ff
    list [expr {$ss > $tt}] [expr {$tt > $ff}]
} -result {1 1}

test sidewall-refuses-corner {an unknown corner is refused} -body {
    sidewall_exec [file join $cases two_junctions.spice] [file join $work x.spice] ss_cold
} -result {1 {numtank: unknown corner 'ss_cold', use one of tt, ss, ff}}

test sidewall-refuses-missing {a missing netlist is refused} -body {
    lindex [sidewall_exec [file join $cases absent.spice] [file join $work x.spice]] 0
} -result 1

test sidewall-refuses-no-junction {a netlist with no junction is refused} -body {
    sidewall_exec [file join $cases no_junction.spice] [file join $work x.spice]
} -result {1 {numtank: the netlist holds no sky130_fd_pr__diode_pw2nd_05v5}}

test sidewall-refuses-garbled {a perimeter that is not a number is refused} -body {
    sidewall_exec [file join $cases garbled_perimeter.spice] [file join $work x.spice]
} -result {1 {numtank: unread parameter 'perim=wide' in: XD1 vss k sky130_fd_pr__diode_pw2nd_05v5 perim=wide area=400}}

test sidewall-refuses-no-perimeter {a junction without its perimeter is refused} -body {
    sidewall_exec [file join $cases no_perimeter.spice] [file join $work x.spice]
} -result {1 {numtank: junction without area and perimeter: XD1 vss k sky130_fd_pr__diode_pw2nd_05v5 area=400}}

test sidewall-refuses-one-net {a junction line with one net is refused} -body {
    sidewall_exec [file join $cases one_net.spice] [file join $work x.spice]
} -result {1 {numtank: junction line without two nets: XD1 k sky130_fd_pr__diode_pw2nd_05v5 perim=10 area=4}}

test sidewall-refuses-usage {a call without its input and output is refused} -body {
    sidewall_exec [file join $cases two_junctions.spice]
} -result {2 {usage: tclsh benches/sidewall_cap.tcl INPUT OUTPUT ?CORNER?}}

test sidewall-tank-second-simulation {the stand-in of the merged core at tt gives its tank at mid-control within 0.1 %, with all 124 junctions moved} -body {
    # Second simulation of the stand-in: at reverse bias the kit's sidewall is
    # its capacitance, so the tank must not move. The combs' 12276 um of
    # perimeter is about 0.44 pF a side.
    set merged [file join $::project build extracted vco_core_merged.spice]
    set standin [file join $work merged_standin.spice]
    sidewall_cap::convert $merged $standin
    set moved [regexp -all -line {^Csw_} [splice_cell::slurp $standin]]
    lassign [tank_admittance $work merged $merged] c_merged r_merged
    lassign [tank_admittance $work standin $standin] c_standin r_standin
    list $moved [expr {abs($c_standin / $c_merged - 1) < 0.001}] [expr {abs($r_standin / $r_merged - 1) < 0.001}]
} -result {124 1 1}

cleanupTests
