# Varactor branch and Kvco

namespace eval sizing {}
foreach part {corner_header spice_run} {
    if {[info commands sizing::$part] eq ""} {
        source [file join [file dirname [info script]] $part.tcl]
    }
}
unset part

proc sizing::kvco {args} {
    set usage "kvco corner l c_other vctrl ?-mim_w um? ?-mim_l um? ?-area um2? ?-perim um? ?-rbias ohm? ?-floor MHz/V?"
    if {[llength $args] < 4 || [llength $args] % 2} {
        return -code error -errorcode {SIZING REFUSED} "sizing: usage is $usage"
    }
    lassign $args corner l c_other vctrl
    set options [dict create -mim_w 30 -mim_l 30 -area 900 -perim 120 -rbias 1e6 -floor 0]
    foreach {key value} [lrange $args 4 end] {
        if {![dict exists $options $key]} {
            return -code error -errorcode {SIZING REFUSED} "sizing: unknown option '$key', usage is $usage"
        }
        dict set options $key $value
    }

    # Check the inputs
    set vdd [corner_value $corner vdd]
    set l [check_number l $l 0]
    set c_other [check_number c_other $c_other 0 1]
    set vctrl [check_number vctrl $vctrl -Inf]
    dict for {key value} $options {
        dict set options $key [check_number [string range $key 1 end] $value 0 [expr {$key eq "-floor"}]]
    }
    set biases [list [expr {$vctrl - 0.1}] [expr {$vctrl + 0.1}]]
    if {[lindex $biases 0] < 0} {
        return -code error -errorcode {SIZING REFUSED} \
            "sizing: vctrl $vctrl must be at least 0.1 V, so that the diode stays reverse biased at vctrl - 0.1"
    }
    if {[lindex $biases 1] > $vdd} {
        return -code error -errorcode {SIZING REFUSED} \
            "sizing: vctrl $vctrl must be at most [format %g [expr {$vdd - 0.1}]] V, so that vctrl + 0.1 stays within VDD $vdd at $corner"
    }

    # Drive one branch at each bias from the tank node
    set lines [list "* varactor branch at $corner" [corner_header $corner]]
    foreach side {lo hi} bias $biases {
        lappend lines \
            "Vt_$side t_$side 0 DC {vdd/2} AC 1" \
            "Xc_$side t_$side k_$side sky130_fd_pr__cap_mim_m3_1 w=[dict get $options -mim_w] l=[dict get $options -mim_l]" \
            "Xd_$side 0 k_$side sky130_fd_pr__diode_pw2nd_05v5 area=[dict get $options -area] perim=[dict get $options -perim]" \
            "Rb_$side k_$side b_$side [dict get $options -rbias]" \
            "Vb_$side b_$side 0 DC $bias"
    }
    lappend lines .control "set num_threads=1" "ac lin 1 1e9 1e9" \
        "let c_lo = imag(-i(vt_lo)) / (2 * pi * 1e9)" \
        "let c_hi = imag(-i(vt_hi)) / (2 * pi * 1e9)" \
        "print c_lo c_hi" .endc .end
    set values [spice_values [spice_run [join $lines \n]]]
    foreach name {c_lo c_hi} {
        if {![dict exists $values $name] || [dict get $values $name] <= 0} {
            return -code error -errorcode {SIZING SPICE} "sizing: ngspice gave no positive branch capacitance $name"
        }
    }

    # Put the two branches in series across the tank
    set result [dict create corner $corner vctrl $biases]
    set pi [expr {acos(-1)}]
    foreach side {lo hi} {
        set branch [dict get $values c_$side]
        set tank [expr {$c_other + $branch / 2.0}]
        dict lappend result c_branch $branch
        dict lappend result c_tank $tank
        dict lappend result f_mhz [expr {1.0 / (2 * $pi * sqrt($l * $tank)) / 1e6}]
    }
    lassign [dict get $result f_mhz] f_lo f_hi
    lassign [dict get $result c_branch] c_lo c_hi
    dict set result kvco_mhz_per_v [expr {($f_hi - $f_lo) / 0.2}]
    dict set result dcdv [expr {($c_hi - $c_lo) / 0.2}]

    # Refuse a varactor whose slope falls under the floor
    set floor [dict get $options -floor]
    if {[dict get $result kvco_mhz_per_v] < $floor} {
        return -code error -errorcode {SIZING REFUSED} [format "sizing: Kvco %.3f MHz/V at %s is under the floor of %g MHz/V" \
            [dict get $result kvco_mhz_per_v] $corner $floor]
    }
    return $result
}
