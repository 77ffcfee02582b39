# LC estimate against a device sum

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] helpers.tcl]
foreach name {corner_header spice_run margin} {
    source [file join $::project sizing $name.tcl]
}
source [file join $::project benches tuning.tcl]

# The band bench's C is Im(Y)/w across the tank with the coil's series branch
# taken out. Here the same core at tt in sub-band 4 at vctrl_lo is summed device
# by device from the operating point of the schematic, which names devices.
set lc_model [file join $::project build models coil.spice]
set lc_freq 950e6

# Read the junctions of the varactor unit's schematic
set handle [open [file join $::project cells varactor_unit.spice]]
set lc_junctions [lmap {all name} [regexp -all -inline -line {^(XD\d+) vss k } [read $handle]] {string tolower $name}]
close $handle

proc lc_fingers {path} {
    set pair [sizing::pair_fingers $path]
    set first {}
    foreach device {A B} {
        dict set first $device [string tolower [lindex [lindex [dict get $pair devices $device] 0] 0]]
    }
    dict set first count [llength [dict get $pair devices A]]
    dict set first dummies [lmap item [dict get $pair devices other] { string tolower [lindex $item 0] }]
    dict set first model [dict get $pair model]
    return $first
}

# Build the deck: the core with its coil and load, an .ac probe and the branch alone
proc lc_deck {} {
    set lines [list "* device sum at tt" [sizing::corner_header tt] \
        ".include $::lc_model" ".include [file join $::project cells vco_core.spice]" \
        "Xdut vdd 0 outp outn vc on on on on ibias vco_core" "Xcoil outp outn coil" \
        "Vdd vdd 0 3.3" "Iref vdd ibias 50u" "Von on 0 3.3" "Vc vc 0 0.3" \
        "Clp outp 0 50f" "Cln outn 0 50f" "Iac outn outp DC 0 AC 1" \
        "Xbranch branch 0 coil_branch" "Vbranch branch 0 DC 0 AC 1" \
        .control "set num_threads=1" "ac lin 1 $::lc_freq $::lc_freq" \
        "let y = 1 / (v(outp) - v(outn))" "let zb = -1 / i(vbranch)" \
        "let y_re = real(y)" "let y_im = imag(y)" "let zb_re = real(zb)" "let zb_im = imag(zb)" \
        "print y_re y_im zb_re zb_im" op]
    set names {}
    foreach unit {1 2 3 4} {
        foreach side {xcp xcn} {
            lappend names "@c.xdut.xb.xu$unit.$side.c1\[capacitance\]"
        }
    }
    foreach side {xp xn} {
        lappend names "@c.xdut.xv.$side.xc.c1\[capacitance\]"
        foreach junction $::lc_junctions {
            lappend names "@d.xdut.xv.$side.$junction.dsky130_fd_pr__diode_pw2nd_05v5\[cd\]"
        }
    }
    foreach {pair path} [list xn cells/core_pair_n.spice xp cells/core_pair_p.spice] {
        set fingers [lc_fingers [file join $::project $path]]
        set inner m[dict get $fingers model]
        foreach finger [list [dict get $fingers A] [dict get $fingers B] [lindex [dict get $fingers dummies] 0]] {
            foreach quantity {cgg cgd cdg cdd cgso cgdo capbd} {
                lappend names "@m.xdut.$pair.$finger.$inner\[$quantity\]"
            }
        }
    }
    foreach name $names { lappend lines "print $name" }
    lappend lines .endc .end
    return [join $lines \n]
}

proc lc_value {values name} {
    if {![dict exists $values $name]} { error "ngspice printed no $name" }
    return [dict get $values $name]
}

puts "lc sum: core at tt, sub-band 4, vctrl 0.3 V, $lc_freq Hz, [llength $lc_junctions] junctions a varactor unit"

test lc-sum-tt {C from Im(Y)/w with the branch taken out lies within 10 % of the device sum} -body {
    set values [sizing::spice_values [sizing::spice_run [lc_deck]]]
    set pi [expr {acos(-1)}]
    set w [expr {2 * $pi * $lc_freq}]

    # Admittance side, as the band bench takes it
    set ac [tuning::lc_frequency [list [expr {$lc_freq * 0.999}] [expr {$lc_freq * 1.001}]] \
        [lrepeat 2 [list [lc_value $values y_re] [lc_value $values y_im]]] \
        [lrepeat 2 [list [lc_value $values zb_re] [lc_value $values zb_im]]] $lc_freq]
    set c_ac [dict get $ac c_f]

    # Coil ports and winding, and the divider load, from the model and the bench
    set handle [open $::lc_model r]
    set model [read $handle]
    close $handle
    regexp -line {^cport1 p1 0 (\S+)} $model - c_port
    regexp -line {^cwinding p1 p2 (\S+)} $model - c_winding
    set c_coil [expr {$c_winding + $c_port / 2.0}]
    set c_load [expr {50e-15 / 2.0}]

    # Bank units in series through their closed switches, and the varactor branches
    set c_bank 0.0
    foreach unit {1 2 3 4} {
        set c_p [lc_value $values "@c.xdut.xb.xu$unit.xcp.c1\[capacitance\]"]
        set c_n [lc_value $values "@c.xdut.xb.xu$unit.xcn.c1\[capacitance\]"]
        set c_bank [expr {$c_bank + 1.0 / (1.0 / $c_p + 1.0 / $c_n)}]
    }
    set c_varactor 0.0
    foreach side {p n} {
        set c_mim [lc_value $values "@c.xdut.xv.x$side.xc.c1\[capacitance\]"]
        set c_junction 0.0
        foreach junction $::lc_junctions {
            set c_junction [expr {$c_junction + [lc_value $values "@d.xdut.xv.x$side.$junction.dsky130_fd_pr__diode_pw2nd_05v5\[cd\]"]}]
        }
        set c_varactor [expr {$c_varactor + 0.25 / (1.0 / $c_mim + 1.0 / $c_junction)}]
    }

    # Each finger's charge into outp under a differential swing of +v/2 and -v/2
    set c_pairs 0.0
    foreach {pair path} [list xn cells/core_pair_n.spice xp cells/core_pair_p.spice] {
        set fingers [lc_fingers [file join $::project $path]]
        set inner m[dict get $fingers model]
        foreach role {A B dummy} finger [list [dict get $fingers A] [dict get $fingers B] [lindex [dict get $fingers dummies] 0]] {
            foreach quantity {cgg cgd cdg cdd cgso cgdo capbd} {
                set $quantity [lc_value $values "@m.xdut.$pair.$finger.$inner\[$quantity\]"]
            }
            switch $role {
                A { set each [expr {($cdd - $cdg) / 2.0 + $cgdo + $capbd / 2.0}] }
                B { set each [expr {($cgg - $cgd) / 2.0 + $cgdo + $cgso / 2.0}] }
                dummy { set each [expr {($cdd + $capbd + $cgdo) / 2.0}] }
            }
            set count [expr {$role eq "dummy" ? [llength [dict get $fingers dummies]] / 2.0 : [dict get $fingers count]}]
            set c_pairs [expr {$c_pairs + $count * $each}]
        }
    }
    set c_sum [expr {$c_coil + $c_load + $c_bank + $c_varactor + $c_pairs}]
    puts [format "lc sum: coil %.1f, load %.1f, bank %.1f, varactor %.1f, pairs %.1f fF, sum %.1f fF" \
        [expr {$c_coil * 1e15}] [expr {$c_load * 1e15}] [expr {$c_bank * 1e15}] [expr {$c_varactor * 1e15}] \
        [expr {$c_pairs * 1e15}] [expr {$c_sum * 1e15}]]
    puts [format "lc sum: Im(Y)/w with the branch out %.1f fF, %+.2f %% from the sum" [expr {$c_ac * 1e15}] \
        [expr {100.0 * ($c_ac / $c_sum - 1)}]]
    expr {abs($c_ac / $c_sum - 1) < 0.10}
} -result 1

cleanupTests
