# Start-up margin of the cross-coupled pairs

namespace eval sizing {}
foreach part {corner_header spice_run} {
    if {[info commands sizing::$part] eq ""} {
        source [file join [file dirname [info script]] $part.tcl]
    }
}
unset part

# Reads the first subcircuit of a schematic; returns name, ports and its instances as {name nodes model params}
proc sizing::read_subckt {path} {
    if {![file isfile $path]} {
        return -code error -errorcode {SIZING REFUSED} "sizing: no schematic file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    # Join continuation lines and drop comments
    set cards {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string match {\**} $line]} { continue }
        if {[string match {+*} $line] && [llength $cards]} {
            lset cards end "[lindex $cards end] [string range $line 1 end]"
        } else {
            lappend cards $line
        }
    }

    set name ""
    set instances {}
    foreach card $cards {
        set words [regexp -all -inline {\S+} $card]
        set first [string tolower [lindex $words 0]]
        if {$name eq ""} {
            if {$first eq ".subckt"} {
                set name [lindex $words 1]
                set ports [lrange $words 2 end]
            }
            continue
        }
        if {$first eq ".ends"} { break }
        if {![string match x* $first]} { continue }
        set params [lsearch -all -inline -glob $words *=*]
        set plain [lsearch -all -inline -not -glob $words *=*]
        lappend instances [list [lindex $plain 0] [lrange $plain 1 end-1] [lindex $plain end] $params]
    }
    if {$name eq ""} {
        return -code error -errorcode {SIZING REFUSED} "sizing: $path holds no .subckt"
    }
    return [list $name $ports $instances]
}

# Sorts a pair's fingers into device A (drain outp, gate outn), device B and the rest
proc sizing::pair_fingers {path} {
    lassign [read_subckt $path] name ports instances
    foreach port {outp outn} {
        if {$port ni $ports} {
            return -code error -errorcode {SIZING REFUSED} "sizing: subcircuit $name in $path has no port $port"
        }
    }
    set devices [dict create A {} B {} other {}]
    set model ""
    foreach instance $instances {
        lassign $instance instance_name nodes instance_model params
        lassign $nodes drain gate
        if {[llength $nodes] == 4 && $drain eq "outp" && $gate eq "outn"} {
            set device A
        } elseif {[llength $nodes] == 4 && $drain eq "outn" && $gate eq "outp"} {
            set device B
        } else {
            dict lappend devices other $instance
            continue
        }
        if {$model ne "" && $instance_model ne $model} {
            return -code error -errorcode {SIZING REFUSED} "sizing: $path mixes models $model and $instance_model in the pair"
        }
        set model $instance_model
        set width ""
        foreach param $params {
            if {[regexp -nocase {^w=(.+)$} $param - width]} { break }
        }
        check_number "finger width of $instance_name in $path" $width 0
        dict lappend devices $device $instance
    }
    set count [llength [dict get $devices A]]
    if {$count == 0 || $count != [llength [dict get $devices B]]} {
        return -code error -errorcode {SIZING REFUSED} \
            "sizing: $path needs equal finger counts for devices A and B, found $count and [llength [dict get $devices B]]"
    }
    return [dict create name $name ports $ports model $model devices $devices path $path]
}

# Sums the finger widths of one device in um
proc sizing::device_width {fingers} {
    set total 0.0
    foreach finger $fingers {
        regexp -nocase {(?:^| )w=(\S+)} [lindex $finger 3] - width
        set total [expr {$total + $width}]
    }
    return $total
}

# Writes a pair subcircuit with a third of each device's fingers and exactly a third of its width
proc sizing::narrow_subckt {pair} {
    set lines [list ".subckt [dict get $pair name] [dict get $pair ports]"]
    set narrow [dict create A {} B {}]
    foreach device {A B} {
        set fingers [dict get $pair devices $device]
        set count [expr {max(1, round([llength $fingers] / 3.0))}]
        set width [expr {[device_width $fingers] / 3.0 / $count}]
        lassign [lindex $fingers 0] - nodes model params
        set kept [lsearch -all -inline -not -regexp $params {(?i)^w=}]
        for {set index 1} {$index <= $count} {incr index} {
            set finger [list X${device}$index $nodes $model [linsert $kept 0 w=[format %.9g $width]]]
            dict lappend narrow $device $finger
            lappend lines [join [list X${device}$index {*}$nodes $model w=[format %.9g $width] {*}$kept]]
        }
    }
    foreach instance [dict get $pair devices other] {
        lassign $instance name nodes model params
        lappend lines [join [list $name {*}$nodes $model {*}$params]]
    }
    lappend lines ".ends"
    dict set pair devices A [dict get $narrow A]
    dict set pair devices B [dict get $narrow B]
    return [list $pair [join $lines \n]]
}

# Returns {control sums}: ngspice lines that sum each device's gm and gds over its
# fingers, for pairs given as a dict of side (n or p) to pair_fingers, and the sum names.
# prefix leads each finger's path, such as @m.x for a pair at the top or @m.xdut.x in a core.
proc sizing::finger_sums {pairs prefix} {
    set control {}
    set sums {}
    dict for {side pair} $pairs {
        set inner m[string tolower [dict get $pair model]]
        foreach device {A B} {
            foreach quantity {gm gds} {
                set sum ${quantity}${side}_[string tolower $device]
                lappend sums $sum
                lappend control "let $sum = 0"
                foreach finger [dict get $pair devices $device] {
                    set finger_name [string tolower [lindex $finger 0]]
                    lappend control "let $sum = $sum + $prefix$side.$finger_name.$inner\[$quantity\]"
                }
            }
        }
    }
    return [list $control $sums]
}

proc sizing::margin {args} {
    variable root
    set usage "margin corner rp ?-itail A? ?-nfile path? ?-pfile path? ?-narrow 0|1?"
    if {[llength $args] < 2 || [llength $args] % 2} {
        return -code error -errorcode {SIZING REFUSED} "sizing: usage is $usage"
    }
    lassign $args corner rp
    set options [dict create -itail 5e-3 -nfile [file join $root cells pair_n.spice] \
        -pfile [file join $root cells pair_p.spice] -narrow 0]
    foreach {key value} [lrange $args 2 end] {
        if {![dict exists $options $key]} {
            return -code error -errorcode {SIZING REFUSED} "sizing: unknown option '$key', usage is $usage"
        }
        dict set options $key $value
    }

    # Check the inputs
    set vdd [corner_value $corner vdd]
    set rp [check_number rp $rp 0]
    set itail [check_number itail [dict get $options -itail] 0]
    set narrow [dict get $options -narrow]
    if {$narrow ni {0 1}} {
        return -code error -errorcode {SIZING REFUSED} "sizing: -narrow '$narrow' must be 0 or 1"
    }
    set pairs [dict create n [pair_fingers [dict get $options -nfile]] p [pair_fingers [dict get $options -pfile]]]
    set nodes [dict create outp outp outn outn tail tail vdd vdd vss 0]

    # Build the deck from the schematics or their narrow copies
    set netlist {}
    set instances {}
    dict for {side pair} $pairs {
        if {$narrow} {
            lassign [narrow_subckt $pair] pair text
            dict set pairs $side $pair
            lappend netlist $text
        } else {
            lappend netlist ".include [dict get $pair path]"
        }
        set connections {}
        foreach port [dict get $pair ports] {
            if {![dict exists $nodes $port]} {
                return -code error -errorcode {SIZING REFUSED} \
                    "sizing: port $port of [dict get $pair name] is none of outp outn tail vdd vss"
            }
            lappend connections [dict get $nodes $port]
        }
        lappend instances "X$side [join $connections] [dict get $pair name]"
    }

    lassign [finger_sums $pairs @m.x] control sums

    set deck [join [list "* start-up margin at $corner" [corner_header $corner] {*}$netlist \
        "Vdd vdd 0 {vdd}" {*}$instances "Itail tail 0 $itail" "Rtie outp outn 1" \
        .control "set num_threads=1" op {*}$control "print v(outp) v(outn) v(tail) [join $sums]" .endc .end] \n]
    set values [spice_values [spice_run $deck]]
    foreach name [list v(outp) v(outn) v(tail) {*}$sums] {
        if {![dict exists $values $name]} {
            return -code error -errorcode {SIZING SPICE} "sizing: ngspice printed no $name for the margin deck"
        }
    }
    if {[dict get $values v(tail)] < 0} {
        return -code error -errorcode {SIZING REFUSED} \
            "sizing: the tail sits at [format %.3g [dict get $values v(tail)]] V at $corner, so the pair cannot carry itail $itail A"
    }

    # Average devices A and B, which the tie holds at one point
    set result [dict create corner $corner vdd $vdd itail $itail rp $rp narrow $narrow \
        v_outp [dict get $values v(outp)] v_outn [dict get $values v(outn)] v_tail [dict get $values v(tail)]]
    foreach side {n p} {
        foreach quantity {gm gds} {
            set a [dict get $values ${quantity}${side}_a]
            set b [dict get $values ${quantity}${side}_b]
            dict set result ${quantity}${side}_a $a
            dict set result ${quantity}${side}_b $b
            dict set result $quantity$side [expr {($a + $b) / 2.0}]
        }
        set pair [dict get $pairs $side]
        dict set result fingers_$side [llength [dict get $pair devices A]]
        dict set result width_$side [device_width [dict get $pair devices A]]
    }

    # Load R_p with the pairs' output conductance, which the tank sees in parallel
    set gm [expr {([dict get $result gmn] + [dict get $result gmp]) / 2.0}]
    set gds [expr {([dict get $result gdsn] + [dict get $result gdsp]) / 2.0}]
    dict set result rp_loaded [expr {1.0 / (1.0 / $rp + $gds)}]
    dict set result margin [expr {$gm * [dict get $result rp_loaded]}]
    dict set result margin_without_gds [expr {$gm * $rp}]
    return $result
}
