#!/usr/bin/env tclsh
# Junction series path

set here [file dirname [file normalize [info script]]]
source [file join $here layout resistor_ohms.tcl]
source [file join $here .. benches splice_cell.tcl]

namespace eval anode {
    variable number {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$}
}

# Reads a plain number, as Magic writes its values
proc anode::value {text what} {
    variable number
    if {![regexp $number $text]} {
        error "anode: $what '$text' is not a number"
    }
    return [expr {double($text)}]
}

# Reads the junctions, the resistors and the MIM terminals of one extracted
# subcircuit. Each junction is {anode cathode area}.
proc anode::read_cell {text what} {
    set cell [splice_cell::read_subckt $text $what]
    set junctions {}
    set resistors {}
    set plates {}
    foreach words [dict get $cell body] {
        set item [splice_cell::element $words $what]
        set nets [dict get $item nets]
        set rest [dict get $item rest]
        switch -- [dict get $item kind] {
            r {
                lappend resistors [list {*}$nets [value [lindex $rest 0] "resistor [dict get $item name]"]]
            }
            x {
                set model [lindex $rest 0]
                if {[string match *diode_pw2nd* $model]} {
                    if {[llength $nets] != 2} {
                        error "anode: $what: junction [dict get $item name] has [llength $nets] nets"
                    }
                    set area ""
                    foreach param [lrange $rest 1 end] {
                        if {[regexp -nocase {^area=(\S+)$} $param - found]} {
                            set area [value $found "area of [dict get $item name]"]
                        }
                    }
                    if {$area eq "" || $area <= 0} {
                        error "anode: $what: junction [dict get $item name] has no area"
                    }
                    lappend junctions [list {*}$nets $area]
                } elseif {[string match *cap_mim* $model]} {
                    lappend plates [lindex $nets 1]
                }
            }
        }
    }
    if {![llength $junctions]} {
        error "anode: $what holds no pw2nd junction"
    }
    if {![llength $resistors]} {
        error "anode: $what holds no resistor, so it is no resistance extraction"
    }
    return [dict create ports [dict get $cell ports] junctions $junctions resistors $resistors plates $plates]
}

# Gives node names that ngspice reads, with the port or plate node as 0
proc anode::nodes {resistors ground} {
    set names [dict create $ground 0]
    set mapped {}
    foreach resistor $resistors {
        lassign $resistor a b ohms
        foreach net [list $a $b] {
            if {![dict exists $names $net]} {
                dict set names $net n[dict size $names]
            }
        }
        lappend mapped [list [dict get $names $a] [dict get $names $b] $ohms]
    }
    return [list $names $mapped]
}

# Ties every node to ground through 1 Tohm, so that a piece of the network
# that reaches no ground still has an operating point and reads as an open path
proc anode::shunts {names} {
    return [lmap node [dict values $names] {
        if {$node eq "0"} { continue }
        list $node 0 1e12
    }]
}

# Returns the loss resistance of a network when each terminal's share of
# 1 A, each {net amperes}, enters there and leaves at ground
proc anode::spread {work name resistors ground terminals} {
    lassign [nodes $resistors $ground] names mapped
    set sources {}
    foreach terminal $terminals {
        lassign $terminal net amperes
        if {$net eq $ground} {
            continue
        }
        if {![dict exists $names $net]} {
            error "anode: $name: junction terminal $net has no resistor to $ground"
        }
        lappend sources [list [dict get $names $net] $amperes]
    }
    if {![llength $sources]} {
        return 0.0
    }
    lappend mapped {*}[shunts $names]
    return [layout::resistor_ohms [file join $work $name.sp] "$name, each junction's share of 1 A" \
        $mapped "anode: " $name $sources]
}

# Returns each junction's terminal at index with its share of 1 A by area, times sign
proc anode::shares {junctions index {sign 1}} {
    set total 0.0
    foreach junction $junctions {
        set total [expr {$total + [lindex $junction 2]}]
    }
    return [lmap junction $junctions {
        list [lindex $junction $index] [expr {$sign * [lindex $junction 2] / $total}]
    }]
}

# Measures the anode path from every junction to the ground port and the
# cathode path from every junction to its MIM's bottom plate, by cathode net.
# With two cathode nets it also gives half the path from one unit's anodes to
# the other's, which the tank's differential current takes.
proc anode::measure {path ground work} {
    set cell [read_cell [splice_cell::slurp $path] $path]
    if {$ground ni [dict get $cell ports]} {
        error "anode: $path has no port $ground"
    }
    set resistors [dict get $cell resistors]

    # Group the junctions by their cathode net
    set groups [dict create]
    foreach junction [dict get $cell junctions] {
        lassign $junction a k area
        if {[splice_cell::base $a] ne $ground} {
            error "anode: $path: a junction's anode $a is not on $ground"
        }
        dict lappend groups [splice_cell::base $k] $junction
    }

    file mkdir $work
    set figures {}
    dict for {net junctions} $groups {
        set plate [lmap node [dict get $cell plates] {
            if {[splice_cell::base $node] ne $net} { continue }
            set node
        }]
        if {[llength $plate] != 1} {
            error "anode: $path: cathode net $net has [llength $plate] MIM plates"
        }
        set area 0.0
        foreach junction $junctions {
            set area [expr {$area + [lindex $junction 2]}]
        }
        set anode [spread $work ${net}_anode $resistors $ground [shares $junctions 0]]
        set cathode [spread $work ${net}_cathode $resistors [lindex $plate 0] [shares $junctions 1]]
        lappend figures [dict create net $net junctions [llength $junctions] area $area anode $anode cathode $cathode]
    }

    # Half the anode-to-anode path, one unit's share driven in and the other's out
    set differential ""
    if {[dict size $groups] == 2} {
        lassign [dict values $groups] first second
        set terminals [concat [shares $first 0] [shares $second 0 -1]]
        set differential [expr {[spread $work differential $resistors [lindex $first 0 0] $terminals] / 2.0}]
    }
    return [list $figures $differential]
}

# Returns the worst anode path of a measure's figures: the greatest of each
# junction's path to ground and the half path between two units
proc anode::worst {figures differential} {
    set values [lmap figure $figures {dict get $figure anode}]
    if {$differential ne ""} {
        lappend values $differential
    }
    if {![llength $values]} {
        error "anode: no anode path was measured"
    }
    return [tcl::mathfunc::max {*}$values]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] < 2 || [llength $argv] > 4} {
        puts stderr "usage: tclsh checks/anode_path.tcl NETLIST BUDGET_OHM ?GROUND_PORT? ?WORK_FOLDER?"
        exit 2
    }
    lassign $argv path budget ground work
    if {![regexp $anode::number $budget] || $budget <= 0} {
        puts stderr "anode: budget '$budget' is not a positive number"
        exit 2
    }
    if {$ground eq ""} { set ground vss }
    if {$work eq ""} { set work [file join [pwd] build anode_path] }
    if {[catch {
        lassign [anode::measure $path $ground $work] figures differential
        set worst [anode::worst $figures $differential]
    } message]} {
        puts stderr $message
        exit 2
    }
    foreach figure $figures {
        puts [format "junction %s: %d pieces, %.1f um2, anode path %.4f ohm, cathode path %.4f ohm" \
            [dict get $figure net] [dict get $figure junctions] [dict get $figure area] \
            [dict get $figure anode] [dict get $figure cathode]]
    }
    foreach figure $figures {
        puts [format "anode_ohm = %.4f" [dict get $figure anode]]
        puts [format "cathode_ohm = %.4f" [dict get $figure cathode]]
    }
    if {$differential ne ""} {
        puts [format "differential_ohm = %.4f" $differential]
    }
    puts [format "worst_anode_ohm = %.4f" $worst]
    if {$worst > $budget} {
        puts [format "anode path %.4f ohm against a budget under %s ohm, missed" $worst $budget]
        exit 1
    }
    puts [format "anode path %.4f ohm against a budget under %s ohm, met" $worst $budget]
}
