# Switched-capacitor bank tiling

namespace eval sizing {}

# Refuses a bank input that is not a finite number above lowest (or at least lowest when inclusive)
proc sizing::bank_number {name value lowest {inclusive 0}} {
    if {$value eq ""} {
        return -code error -errorcode {SIZING REFUSED} "sizing: $name is missing"
    }
    if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value]} {
        return -code error -errorcode {SIZING REFUSED} "sizing: $name '$value' is not a number"
    }
    if {$inclusive ? $value < $lowest : $value <= $lowest} {
        set relation [expr {$inclusive ? "at least" : "above"}]
        return -code error -errorcode {SIZING REFUSED} "sizing: $name $value must be $relation $lowest"
    }
    return [expr {double($value)}]
}

# Resonance in Hz of a differential tank
proc sizing::bank_frequency {l c} {
    return [expr {1.0 / (2 * acos(-1) * sqrt($l * $c))}]
}

# Tank capacitance of sub-band n at one corner and varactor value
proc sizing::bank_capacitance {corner units n c_var} {
    set total [expr {[dict get $corner c_fixed] + $c_var}]
    set index 0
    foreach unit $units {
        set total [expr {$total + ($index < $n ? $unit : $unit / [dict get $corner ratio])}]
        incr index
    }
    return $total
}

# Largest unit k+1 that keeps sub-band k+1's top at least overlap above sub-band k's bottom at one corner
proc sizing::bank_largest {corner units k overlap} {
    set l [dict get $corner l]
    set ratio [dict get $corner ratio]
    lset units $k 0.0
    set base_lo [bank_capacitance $corner $units $k [dict get $corner c_var_lo]]
    set base_hi [bank_capacitance $corner $units $k [dict get $corner c_var_hi]]
    set gap [list apply {{l ratio base_lo base_hi overlap x} {
        expr {[sizing::bank_frequency $l [expr {$base_hi + $x}]] - [sizing::bank_frequency $l [expr {$base_lo + $x / $ratio}]] - $overlap}
    }} $l $ratio $base_lo $base_hi $overlap]
    if {[{*}$gap 0.0] < 0} { return 0.0 }

    # Bracket the crossing, then halve the bracket
    set low 0.0
    set high $base_hi
    for {set count 0} {[{*}$gap $high] >= 0} {incr count} {
        if {$count > 200} {
            return -code error -errorcode {SIZING REFUSED} "sizing: bank_tiling found no limit for unit [expr {$k + 1}]"
        }
        set low $high
        set high [expr {2 * $high}]
    }
    for {set count 0} {$count < 100} {incr count} {
        set middle [expr {($low + $high) / 2.0}]
        if {[{*}$gap $middle] >= 0} { set low $middle } else { set high $middle }
    }
    return $low
}

proc sizing::bank_tiling {args} {
    set usage "bank_tiling corners ?-overlap_mhz MHz? ?-step_margin_mhz MHz?"
    if {[llength $args] < 1 || [llength $args] % 2 == 0} {
        return -code error -errorcode {SIZING REFUSED} "sizing: usage is $usage"
    }
    set given [lindex $args 0]
    set options [dict create -overlap_mhz 15 -step_margin_mhz 10]
    foreach {key value} [lrange $args 1 end] {
        if {![dict exists $options $key]} {
            return -code error -errorcode {SIZING REFUSED} "sizing: unknown option '$key', usage is $usage"
        }
        dict set options $key $value
    }
    set overlap [expr {1e6 * [bank_number overlap_mhz [dict get $options -overlap_mhz] 0 1]}]
    set step_least [expr {1e6 * (30 + [bank_number step_margin_mhz [dict get $options -step_margin_mhz] 0 1])}]

    # Check every corner
    if {[catch {dict size $given} size] || $size == 0} {
        return -code error -errorcode {SIZING REFUSED} "sizing: corners must be a dict of corner names, each with l c_fixed c_var_lo c_var_hi ratio"
    }
    set corners [dict create]
    dict for {name values} $given {
        if {[catch {dict size $values}]} {
            return -code error -errorcode {SIZING REFUSED} "sizing: corner $name must be a dict of l c_fixed c_var_lo c_var_hi ratio"
        }
        foreach key {l c_fixed c_var_lo c_var_hi ratio} lowest {0 0 0 0 1} {
            if {![dict exists $values $key]} {
                return -code error -errorcode {SIZING REFUSED} "sizing: corner $name has no $key"
            }
            dict set corners $name $key [bank_number "$key of corner $name" [dict get $values $key] $lowest]
        }

        # Refuse a varactor that rises with vctrl, because the diode's capacitance falls with reverse bias
        if {[dict get $corners $name c_var_lo] <= [dict get $corners $name c_var_hi]} {
            return -code error -errorcode {SIZING REFUSED} \
                "sizing: c_var_lo of corner $name must be above its c_var_hi, because the varactor's capacitance falls as vctrl rises"
        }
    }

    # Raise each unit in turn to the largest that every corner allows, until none moves
    set units {0.0 0.0 0.0 0.0}
    for {set pass 0} {1} {incr pass} {
        if {$pass > 500} {
            return -code error -errorcode {SIZING REFUSED} "sizing: bank_tiling did not settle on the four units"
        }
        set moved 0.0
        for {set k 0} {$k < 4} {incr k} {
            set least Inf
            dict for {name corner} $corners {
                set least [expr {min($least, [bank_largest $corner $units $k $overlap])}]
            }
            set moved [expr {max($moved, abs($least - [lindex $units $k]))}]
            lset units $k $least
        }
        if {$moved <= 1e-12 * max([tcl::mathfunc::max {*}$units], 1e-300)} { break }
    }

    # Measure every sub-band at every corner
    set result [dict create c_on $units overlap_mhz_least [expr {$overlap / 1e6}] step_mhz_least [expr {$step_least / 1e6}]]
    dict for {name corner} $corners {
        set l [dict get $corner l]
        set bottoms {}
        set tops {}
        for {set n 0} {$n <= 4} {incr n} {
            lappend bottoms [expr {[bank_frequency $l [bank_capacitance $corner $units $n [dict get $corner c_var_lo]]] / 1e6}]
            lappend tops [expr {[bank_frequency $l [bank_capacitance $corner $units $n [dict get $corner c_var_hi]]] / 1e6}]
        }
        set overlaps {}
        set steps {}
        for {set n 0} {$n < 4} {incr n} {
            lappend overlaps [expr {[lindex $tops $n+1] - [lindex $bottoms $n]}]
            lappend steps [expr {[lindex $tops $n] - [lindex $tops $n+1]}]
        }
        for {set n 0} {$n < 4} {incr n} {
            if {[lindex $overlaps $n] * 1e6 < $overlap * (1 - 1e-6) - 1.0} {
                return -code error -errorcode {SIZING REFUSED} [format \
                    "sizing: the varactor swing at corner %s cannot overlap sub-bands %d and %d by %.1f MHz" \
                    $name $n [expr {$n + 1}] [expr {$overlap / 1e6}]]
            }
            if {[lindex $steps $n] * 1e6 < $step_least * (1 - 1e-9)} {
                return -code error -errorcode {SIZING REFUSED} [format \
                    "sizing: the varactor swing at corner %s leaves sub-band %d only %.2f MHz below sub-band %d with %.1f MHz of overlap, and %.1f MHz is needed" \
                    $name [expr {$n + 1}] [lindex $steps $n] $n [expr {$overlap / 1e6}] [expr {$step_least / 1e6}]]
            }
        }
        set fmax [lindex $tops 0]
        set fmin [lindex $bottoms 4]
        dict set result corners $name [dict create f_bottom_mhz $bottoms f_top_mhz $tops overlap_mhz $overlaps \
            step_mhz $steps fmin_mhz $fmin fmax_mhz $fmax range_pct [expr {100.0 * ($fmax - $fmin) / (($fmax + $fmin) / 2.0)}]]
    }
    return $result
}
