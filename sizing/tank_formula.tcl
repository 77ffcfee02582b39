# Tank cell hand formulas

namespace eval tank {
    variable number {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$}
    variable kits [dict create]
    variable parsed [dict create]
    variable binned [dict create]

    # ngspice functions that kit expressions may use, and their Tcl names
    variable functions {
        abs abs sqrt sqrt exp exp ln log max max min min floor floor ceil ceil pow pow
        gauss tank_nominal agauss tank_nominal
    }

    # ngspice counts a tlevc = 1 diode's temperature coefficients from 27 C, whatever the card's tref
    variable diode_reference 27.0
}
if {[info commands sizing::corner_header] eq ""} {
    source [file join [file dirname [info script]] corner_header.tcl]
}
if {[info commands sizing::spice_run] eq ""} {
    source [file join [file dirname [info script]] spice_run.tcl]
}

# Takes the nominal value of a statistical function, whose spread the corner header switches off
proc tcl::mathfunc::tank_nominal {nominal args} {
    return $nominal
}

proc tank::refuse {message} {
    return -code error -errorcode {TANK REFUSED} "tank: $message"
}

# Returns value as a double, refusing what is not a finite number
proc tank::number {name value} {
    variable number
    if {![regexp $number [string trim $value]] || !($value > -Inf && $value < Inf)} {
        refuse "$name '$value' is not a number"
    }
    return [expr {double($value)}]
}

# Returns the statements of a SPICE text, comments dropped and continuation lines joined
proc tank::statements {text} {
    set result {}
    set pieces {}
    foreach line [split $text \n] {
        if {[regexp {^\s*\*} $line]} { continue }
        regsub {(;|\s\$\s).*$} $line "" line
        set line [string trim $line]
        if {[string index $line 0] eq "+"} {
            lappend pieces [string trim [string range $line 1 end]]
            continue
        }
        if {$line ne ""} {
            if {[llength $pieces]} { lappend result [join $pieces " "] }
            set pieces [list $line]
        }
    }
    if {[llength $pieces]} { lappend result [join $pieces " "] }
    return $result
}

# Returns the name and expression pairs of "name = value" assignments, names in lower case
proc tank::assignments {text} {
    # Find each name that an equals sign follows at brace depth zero, counting brackets and quotes as they pass
    set marks {}
    set depth 0
    set quotes 0
    set counted 0
    foreach {whole name} [regexp -all -indices -inline {([A-Za-z_][\w.]*)\s*=} $text] {
        lassign $whole from to
        if {[string index $text $to+1] eq "="} { continue }
        set passed [string range $text $counted $from-1]
        incr depth [expr {[regexp -all {[\{(]} $passed] - [regexp -all {[\})]} $passed]}]
        incr quotes [regexp -all {'} $passed]
        set counted $from
        if {$from > 0 && ![string is space [string index $text $from-1]]} { continue }
        if {$depth != 0 || $quotes % 2} { continue }
        lappend marks $from [expr {$to + 1}] [string tolower [string range $text {*}$name]]
    }

    # Take each value up to the next name
    set pairs {}
    set count [expr {[llength $marks] / 3}]
    for {set index 0} {$index < $count} {incr index} {
        set after [lindex $marks [expr {3 * $index + 1}]]
        set end [expr {$index + 1 < $count ? [lindex $marks [expr {3 * $index + 3}]] - 1 : "end"}]
        lappend pairs [lindex $marks [expr {3 * $index + 2}]] [string trim [string range $text $after $end]]
    }
    return $pairs
}

# Evaluates a kit expression, looking names up in scope, a dictionary of expressions
proc tank::evaluate {expression scope {depth 0}} {
    variable functions
    if {$depth > 40} {
        refuse "parameters nest more than 40 deep at '$expression'"
    }
    set text [string tolower [string map {\{ ( \} ) ' " "} $expression]]
    set tokens [regexp -all -inline {\s+|(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?[a-z]*|[a-z_][\w.]*|\*\*|[<>=!]=|&&|\|\||\S} $text]

    # Translate the tokens into a Tcl expression
    set tcl ""
    set count [llength $tokens]
    for {set index 0} {$index < $count} {incr index} {
        set token [lindex $tokens $index]
        if {[string is space $token]} { continue }
        if {[regexp {^(\d+\.?\d*|\.\d+)(e[-+]?\d+)?([a-z]*)$} $token - mantissa exponent suffix]} {
            scan $mantissa$exponent %f value
            append tcl " [expr {$value * [suffix_factor $suffix]}]"
            continue
        }
        if {[regexp {^[a-z_]} $token]} {
            set next $index
            while {[incr next] < $count && [string is space [lindex $tokens $next]]} {}
            if {[lindex $tokens $next] eq "("} {
                if {![dict exists $functions $token]} {
                    refuse "the function $token() in '$expression' is not one the formula evaluates"
                }
                append tcl " [dict get $functions $token]"
                continue
            }
            if {![dict exists $scope $token]} {
                refuse "no parameter $token for '$expression'"
            }
            append tcl " ([evaluate [dict get $scope $token] $scope [expr {$depth + 1}]])"
            continue
        }
        if {$token eq "^"} {
            refuse "the operator ^ in '$expression' is not one the formula evaluates"
        }
        append tcl " $token"
    }
    if {[catch {expr $tcl} value] || ![string is double -strict $value] || !($value > -Inf && $value < Inf)} {
        refuse "cannot evaluate '$expression' (as '$tcl')"
    }
    return [expr {double($value)}]
}

# Returns the factor of a SPICE scale suffix, 1 for other letters
proc tank::suffix_factor {suffix} {
    if {[string match meg* $suffix]} { return 1e6 }
    switch -- [string index $suffix 0] {
        t { return 1e12 }
        g { return 1e9 }
        k { return 1e3 }
        m { return 1e-3 }
        u { return 1e-6 }
        n { return 1e-9 }
        p { return 1e-12 }
        f { return 1e-15 }
    }
    return 1.0
}

# Reads the kit's files of one corner: global parameters, the length scale and subcircuit texts
proc tank::kit {corner} {
    variable kits
    if {[dict exists $kits $corner]} {
        return [dict get $kits $corner]
    }
    if {[catch {sizing::corner_header $corner} header]} {
        refuse "no model header for corner '$corner': $header"
    }
    set parameters [dict create]
    set subckts [dict create]
    set scale ""
    set files {}
    foreach statement [statements $header] {
        if {[regexp -nocase {^\.include\s+(\S+)} $statement - path]} {
            lappend files [string trim $path {"'}]
        } elseif {[regexp -nocase {^\.param\s(.*)$} $statement - rest]} {
            set parameters [dict merge $parameters [assignments $rest]]
        }
    }

    # Cut each file into its subcircuits and the statements between them
    foreach path $files {
        if {[catch {open $path r} handle]} {
            refuse "cannot read the kit's file $path"
        }
        set text [read $handle]
        close $handle
        set outside ""
        set position 0
        foreach {whole name} [regexp -all -indices -inline -line -nocase {^[ \t]*\.subckt[ \t]+(\S+)} $text] {
            set start [lindex $whole 0]
            if {$start < $position} { continue }
            if {![regexp -start $start -indices -line -nocase {^[ \t]*\.ends\M[^\n]*} $text end]} {
                refuse "$path has no .ends after [string range $text {*}$name]"
            }
            append outside [string range $text $position $start-1]
            dict set subckts [string tolower [string range $text {*}$name]] [string range $text $start [lindex $end 1]]
            set position [expr {[lindex $end 1] + 1}]
        }
        append outside [string range $text $position end]
        foreach statement [statements $outside] {
            if {[regexp -nocase {^\.param\s(.*)$} $statement - rest]} {
                set parameters [dict merge $parameters [assignments $rest]]
            } elseif {[regexp -nocase {^\.options?\s.*\mscale\s*=\s*(\S+)} $statement - value]} {
                set scale [evaluate $value {}]
            }
        }
    }
    if {$scale eq ""} {
        refuse "the kit's files for corner $corner set no length scale (.option scale)"
    }
    set kit [dict create corner $corner parameters $parameters subckts $subckts scale $scale]
    dict set kits $corner $kit
    return $kit
}

# Returns a kit subcircuit: ports, scope of parameters before an instance's, elements and models
proc tank::subckt {kit name} {
    variable parsed
    set key [string tolower $name]
    set corner [dict get $kit corner]
    if {[dict exists $parsed $corner $key]} {
        return [dict get $parsed $corner $key]
    }
    if {![dict exists $kit subckts $key]} {
        refuse "the kit's files for corner [dict get $kit corner] define no subcircuit $name"
    }
    set statements [statements [dict get $kit subckts $key]]

    # Split the header into ports and defaults
    set words [regexp -all -inline {\S+} [lindex $statements 0]]
    set ports {}
    foreach word [lrange $words 2 end] {
        if {[string first = $word] >= 0} { break }
        lappend ports [string tolower $word]
    }
    set scope [dict merge [dict get $kit parameters] [assignments [lindex $statements 0]]]

    # Sort the body into parameters, models and elements
    set elements {}
    set models [dict create]
    foreach statement [lrange $statements 1 end] {
        if {[regexp -nocase {^\.param\s(.*)$} $statement - rest]} {
            set scope [dict merge $scope [assignments $rest]]
        } elseif {[regexp -nocase {^\.model\s+(\S+)\s+(\S+)(.*)$} $statement - model type rest]} {
            dict set models [string tolower $model] [dict create type [string tolower $type] text $rest]
        } elseif {[regexp {^[A-Za-z]} $statement]} {
            lappend elements $statement
        }
    }
    set result [dict create name $key ports $ports scope $scope elements $elements models $models]
    dict set parsed $corner $key $result
    return $result
}

# Reads a cell's schematic: its ports and each instance's nodes, kit subcircuit and parameters
proc tank::read_cell {path} {
    if {![file isfile $path]} {
        refuse "no schematic $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set ports ""
    set instances [dict create]
    foreach statement [statements $text] {
        if {[regexp -nocase {^\.subckt\s+\S+\s+(.*)$} $statement - rest]} {
            if {$ports ne ""} {
                refuse "$path holds more than one subcircuit"
            }
            set ports [string tolower $rest]
            continue
        }
        if {![regexp -nocase {^x} $statement] || $ports eq ""} { continue }

        # Split an instance into nodes, subcircuit and numeric parameters
        set first [regexp -inline -indices {\s[A-Za-z_]\w*\s*=} $statement]
        set head [expr {[llength $first] ? [string range $statement 0 [lindex $first 0 0]] : $statement}]
        set words [string tolower [regexp -all -inline {\S+} $head]]
        if {[llength $words] < 3} {
            refuse "$path: '$statement' is not an instance"
        }
        set parameters [dict create]
        foreach {key value} [assignments [string range $statement [string length $head] end]] {
            dict set parameters $key [number "$path [lindex $words 0] $key" $value]
        }
        dict set instances [lindex $words 0] [dict create nodes [lrange $words 1 end-1] \
            subckt [lindex $words end] parameters $parameters]
    }
    if {$ports eq ""} {
        refuse "$path holds no subcircuit"
    }
    return [dict create path $path ports $ports instances $instances]
}

# Returns the instances of a cell whose kit subcircuit matches pattern
proc tank::instances_of {cell pattern} {
    set found {}
    dict for {name instance} [dict get $cell instances] {
        if {[string match $pattern [dict get $instance subckt]]} {
            lappend found $name
        }
    }
    return $found
}

# Returns the element of a kit subcircuit that an instance places, with its nodes on the cell's nets
proc tank::element {kit instance letter} {
    set subckt [subckt $kit [dict get $instance subckt]]
    set found [lsearch -all -inline -regexp [dict get $subckt elements] "(?i)^$letter"]
    if {[llength $found] != 1} {
        refuse "[dict get $instance subckt] holds [llength $found] elements of kind $letter, the formula reads one"
    }
    set statement [lindex $found 0]
    if {[llength [dict get $subckt ports]] != [llength [dict get $instance nodes]]} {
        refuse "[dict get $instance subckt] has [llength [dict get $subckt ports]] ports, the instance [llength [dict get $instance nodes]] nodes"
    }
    set scope [dict merge [dict get $subckt scope] [dict get $instance parameters]]

    # Map the element's nodes through the subcircuit's ports to the cell's nets
    set first [regexp -inline -indices {\s[A-Za-z_]\w*\s*=} $statement]
    set head [expr {[llength $first] ? [string range $statement 0 [lindex $first 0 0]] : $statement}]
    set words [string tolower [regexp -all -inline {\S+} $head]]
    set nodes {}
    foreach node [lrange $words 1 end] {
        set port [lsearch -exact [dict get $subckt ports] $node]
        lappend nodes [expr {$port >= 0 ? [lindex [dict get $instance nodes] $port] : ""}]
    }
    set multiplier [expr {[dict exists $instance parameters m] ? [dict get $instance parameters m] : 1.0}]
    return [dict create subckt $subckt scope $scope words $words nodes $nodes multiplier $multiplier \
        values [assignments [string range $statement [string length $head] end]]]
}

# Evaluates a parameter of an element, as the kit's subcircuit sets it for the instance
proc tank::element_value {element key} {
    if {![dict exists $element values $key]} {
        refuse "the kit's element [lindex [dict get $element words] 0] sets no $key"
    }
    return [evaluate [dict get $element values $key] [dict get $element scope]]
}

# Evaluates a model card's parameter, or the first of the fallbacks given
proc tank::card_value {element card keys} {
    foreach key $keys {
        if {[dict exists $card $key]} {
            return [evaluate [dict get $card $key] [dict get $element scope]]
        }
    }
    refuse "the kit's model card [dict get $element card_name] gives no [lindex $keys 0]"
}

# Capacitance in F of a kit MIM instance
proc tank::mim_capacitance {kit instance} {
    set element [element $kit $instance c]
    return [expr {[element_value $element c] * [dict get $element multiplier]}]
}

# Returns a kit MOS instance with its model card, chosen by size as ngspice bins it, and its geometry in m
proc tank::mos {kit instance} {
    set element [element $kit $instance m]
    set scale [dict get $kit scale]
    set model [lindex [dict get $element words] 5]
    foreach key {l w ad as pd ps nf} power {1 1 2 2 1 1 0} {
        dict set element $key [expr {[element_value $element $key] * $scale ** $power}]
    }
    if {[dict get $element nf] != 1} {
        refuse "[dict get $instance subckt] with nf = [dict get $element nf]: the formula takes one finger an instance, use m"
    }

    # Pick the card whose length and width range holds the device, minimum included
    variable binned
    set key [list [dict get $kit corner] [dict get $element subckt name] $model [dict get $element l] [dict get $element w]]
    if {[dict exists $binned $key]} {
        dict set element card_name [lindex [dict get $binned $key] 0]
        dict set element card [lindex [dict get $binned $key] 1]
        return $element
    }
    set cards {}
    dict for {name entry} [dict get $element subckt models] {
        if {$name ne $model && ![string match $model.* $name]} { continue }
        set text [dict get $entry text]
        set range {}
        foreach bound {lmin lmax wmin wmax} {
            lappend range [expr {[regexp -nocase "\\m$bound\\s*=\\s*(\\S+)" $text - value] ? [evaluate $value {}] : ""}]
        }
        lassign $range lmin lmax wmin wmax
        set l [dict get $element l]
        set w [dict get $element w]
        if {"" in $range || ($l >= $lmin && $l < $lmax && $w >= $wmin && $w < $wmax)} {
            lappend cards $name [assignments $text]
        }
    }
    if {[llength $cards] != 2} {
        refuse [format "%d model cards of %s hold l = %.4g um and w = %.4g um, the formula reads one" \
            [expr {[llength $cards] / 2}] $model [expr {[dict get $element l] / $scale}] [expr {[dict get $element w] / $scale}]]
    }
    dict set binned $key $cards
    dict set element card_name [lindex $cards 0]
    dict set element card [lindex $cards 1]
    return $element
}

# Returns BSIM4's effective width in m after the card's offset key (junction dwj or overlap dwc)
proc tank::effective_width {element offset} {
    set card [dict get $element card]
    set l [expr {[dict get $element l] + [card_value $element $card xl]}]
    set w [expr {[dict get $element w] + [card_value $element $card xw]}]
    set keys [expr {$offset eq "dwj" ? {dwj dwc wint} : {dwc wint}}]
    set shift [expr {[card_value $element $card $keys] \
        + [card_value $element $card wlc] / $l ** [card_value $element $card wln] \
        + [card_value $element $card wwc] / $w ** [card_value $element $card wwn] \
        + [card_value $element $card wwlc] / ($l ** [card_value $element $card wln] * $w ** [card_value $element $card wwn])}]
    return [expr {$w - 2 * $shift}]
}

# Junction capacitance in F of a MOS terminal (d or s) reverse biased by volts at celsius, from the card
proc tank::mos_junction {element terminal volts celsius} {
    set card [dict get $element card]
    set side [expr {$terminal eq "d" ? "d" : "s"}]
    set delta [expr {$celsius - [card_value $element $card tnom]}]
    set weff [effective_width $element dwj]

    # Take the bottom, sidewall and gate-edge parts at temperature
    set area [dict get $element a$side]
    set perimeter [dict get $element p$side]
    if {[card_value $element $card permod] != 0} {
        set perimeter [expr {max($perimeter - $weff, 0.0)}]
    }
    set total 0.0
    foreach part {"" sw swg} size [list $area $perimeter $weff] temperature {tcj tcjsw tcjswg} potential {tpb tpbsw tpbswg} {
        set unit [expr {[card_value $element $card [list cj$part$side cj${part}s]] * (1 + [card_value $element $card $temperature] * $delta)}]
        set built_in [expr {max([card_value $element $card [list pb$part$side pb${part}s]] - [card_value $element $card $potential] * $delta, 0.01)}]
        set grading [card_value $element $card [list mj$part$side mj${part}s]]
        set total [expr {$total + $unit * $size * (1 + $volts / $built_in) ** (-$grading)}]
    }
    return [expr {$total * [dict get $element multiplier]}]
}

# Overlap capacitance in F between the gate and a MOS terminal (d or s) at gate-to-terminal volts
proc tank::mos_overlap {element terminal volts} {
    set card [dict get $element card]
    set side [expr {$terminal eq "d" ? "d" : "s"}]
    set weff [effective_width $element dwc]
    set constant [expr {$weff * ([card_value $element $card cg${side}o] + [card_value $element $card cf])}]
    set light [expr {$weff * [card_value $element $card cg${side}l]}]
    set kappa [card_value $element $card [list ckappa$side ckappas]]

    # Smooth the overlap voltage to its negative part, as BSIM4 does with its 0.02 V step
    set shifted [expr {$volts + 0.02}]
    set root [expr {sqrt($shifted ** 2 + 0.08)}]
    set negative [expr {0.5 * ($shifted - $root)}]
    set depletion [expr {sqrt(1 - 4 * $negative / $kappa)}]
    set total [expr {$constant + $light - $light * (1 - 1 / $depletion) * (0.5 - 0.5 * $shifted / $root)}]
    return [expr {$total * [dict get $element multiplier]}]
}

# Junction capacitance in F of a kit diode instance reverse biased by volts at celsius
proc tank::diode_junction {kit instance volts celsius} {
    variable diode_reference
    set element [element $kit $instance d]
    set model [lindex [dict get $element words] 3]
    if {![dict exists $element subckt models $model]} {
        refuse "[dict get $instance subckt] holds no model card $model"
    }
    set card [assignments [dict get $element subckt models $model text]]
    dict set element card_name $model
    if {[card_value $element $card tlevc] != 1} {
        refuse "the diode card $model has tlevc [card_value $element $card tlevc], the formula reads tlevc 1"
    }
    set delta [expr {$celsius - $diode_reference}]

    # Bottom and sidewall parts, sizes as the subcircuit passes them
    set total 0.0
    foreach size [list [element_value $element area] [element_value $element pj]] \
        unit {cj cjsw} grading {mj mjsw} potential {{vj pb} php} tunit {cta ctp} tpotential {tpb tphp} {
        set capacitance [expr {[card_value $element $card $unit] * (1 + [card_value $element $card $tunit] * $delta)}]
        set built_in [expr {[card_value $element $card $potential] - [card_value $element $card $tpotential] * $delta}]
        set total [expr {$total + $capacitance * $size * (1 + $volts / $built_in) ** (-[card_value $element $card $grading])}]
    }
    return [expr {$total * [dict get $element multiplier]}]
}

# Series value of two capacitances
proc tank::series {first second} {
    return [expr {$first * $second / ($first + $second)}]
}

# Returns the two MIMs of a switch unit, their inner plates, the series switch, its gate net and the devices on the plates
proc tank::switch_parts {cell} {
    set path [dict get $cell path]
    set mims [instances_of $cell *cap_mim*]
    if {[llength $mims] != 2} {
        refuse "$path holds [llength $mims] MIMs, a switch unit holds two"
    }
    set plates {}
    foreach mim $mims {
        lassign [dict get $cell instances $mim nodes] top bottom
        if {$top ni [dict get $cell ports] || $bottom in [dict get $cell ports]} {
            refuse "$path: $mim must have its top plate on a port and its bottom plate inside"
        }
        lappend plates $bottom
    }
    if {"vss" ni [dict get $cell ports]} {
        refuse "$path has no port vss"
    }

    # Find the switch between the plates, and check every device that touches them
    set switch ""
    set devices {}
    dict for {name instance} [dict get $cell instances] {
        if {$name in $mims} { continue }
        set nodes [dict get $instance nodes]
        set touches 0
        foreach plate $plates { if {$plate in $nodes} { set touches 1 } }
        if {!$touches} { continue }
        set kind [dict get $instance subckt]

        # Leave out the bias resistors, whose own capacitance is under a femtofarad
        if {[string match *res_* $kind]} { continue }
        if {![string match *nfet_* $kind]} {
            refuse "$path: $name ($kind) touches a plate, the formula reads MIMs, nfets and resistors there"
        }
        lassign $nodes drain gate source body
        if {[lsort [list $drain $source]] eq [lsort $plates]} {
            if {$switch ne ""} {
                refuse "$path has two switches between the plates, $switch and $name"
            }
            set switch $name
        }
        lappend devices $name
    }
    if {$switch eq ""} {
        refuse "$path has no switch between the plates [join $plates { and }]"
    }

    # Refuse a device without drawn junctions
    foreach name $devices {
        set parameters [dict get $cell instances $name parameters]
        set missing {}
        foreach key {ad as pd ps} {
            if {![dict exists $parameters $key]} { lappend missing $key }
        }
        if {[llength $missing]} {
            refuse "$path: $name carries no [join $missing {, }], so the formula has no drawn junctions"
        }
    }
    return [dict create mims $mims plates $plates switch $switch devices $devices \
        gate [lindex [dict get $cell instances $switch nodes] 1]]
}

# Capacitance in F to ground that the devices on one plate add in the off state, plates at the supply
proc tank::plate_capacitance {kit cell parts plate supply celsius} {
    set bias [dict create vss 0.0 [dict get $parts gate] 0.0]
    foreach each [dict get $parts plates] { dict set bias $each $supply }
    set total 0.0
    foreach name [dict get $parts devices] {
        set instance [dict get $cell instances $name]
        lassign [dict get $instance nodes] drain gate source body
        foreach net [list $gate $body] {
            if {![dict exists $bias $net]} {
                refuse "[dict get $cell path]: $name sits on net $net, whose off-state bias the formula does not know"
            }
        }
        set element [mos $kit $instance]
        foreach terminal {d s} net [list $drain $source] {
            if {$net ne $plate} { continue }
            set reverse [expr {$supply - [dict get $bias $body]}]
            set total [expr {$total + [mos_junction $element $terminal $reverse $celsius]}]
            if {$gate ne $plate} {
                set total [expr {$total + [mos_overlap $element $terminal [expr {[dict get $bias $gate] - $supply}]]}]
            }
        }
    }
    return $total
}

# Returns every net of a cell, its ports first
proc tank::cell_nets {cell} {
    set nets [dict get $cell ports]
    dict for {name instance} [dict get $cell instances] {
        foreach node [dict get $instance nodes] {
            if {$node ni $nets} { lappend nets $node }
        }
    }
    return $nets
}

# Add, subtract, multiply, divide and measure complex {real imaginary} pairs
proc tank::complex_plus {first second} {
    return [list [expr {[lindex $first 0] + [lindex $second 0]}] [expr {[lindex $first 1] + [lindex $second 1]}]]
}
proc tank::complex_minus {first second} {
    return [list [expr {[lindex $first 0] - [lindex $second 0]}] [expr {[lindex $first 1] - [lindex $second 1]}]]
}
proc tank::complex_times {first second} {
    lassign $first a b
    lassign $second c d
    return [list [expr {$a * $c - $b * $d}] [expr {$a * $d + $b * $c}]]
}
proc tank::complex_over {first second} {
    lassign $first a b
    lassign $second c d
    set norm [expr {$c * $c + $d * $d}]
    if {$norm == 0} {
        refuse "a network solve divides by zero"
    }
    return [list [expr {($a * $c + $b * $d) / $norm}] [expr {($b * $c - $a * $d) / $norm}]]
}
proc tank::complex_size {value} {
    return [expr {hypot([lindex $value 0], [lindex $value 1])}]
}

# Returns the admittance {real imaginary} in S that a unit shows to an antiphase drive of half a
# volt on plus and minus, as (I_plus - I_minus) / 2 with each current flowing into the unit.
# Branches are {net net siemens farads}. The floating nets are solved and every other net is AC ground.
proc tank::antiphase_admittance {branches plus minus floating omega} {
    set volts [dict create $plus {0.5 0.0} $minus {-0.5 0.0}]
    set size [llength $floating]

    # Stamp each branch into the floating nets' nodal equations
    set matrix [lrepeat $size [lrepeat $size {0.0 0.0}]]
    set vector [lrepeat $size {0.0 0.0}]
    foreach branch $branches {
        lassign $branch first second siemens farads
        set admittance [list $siemens [expr {$omega * $farads}]]
        foreach here [list $first $second] there [list $second $first] {
            set row [lsearch -exact $floating $here]
            if {$row < 0 || $here eq $there} { continue }
            lset matrix $row $row [complex_plus [lindex $matrix $row $row] $admittance]
            set column [lsearch -exact $floating $there]
            if {$column >= 0} {
                lset matrix $row $column [complex_minus [lindex $matrix $row $column] $admittance]
            } elseif {[dict exists $volts $there]} {
                lset vector $row [complex_plus [lindex $vector $row] [complex_times $admittance [dict get $volts $there]]]
            }
        }
    }

    # Eliminate in order. Every branch admittance lies in the first quadrant, so the nodal matrix is
    # diagonally dominant and needs no pivoting.
    for {set pivot 0} {$pivot < $size} {incr pivot} {
        if {[complex_size [lindex $matrix $pivot $pivot]] == 0} {
            refuse "the network leaves net [lindex $floating $pivot] unconnected"
        }
        for {set row [expr {$pivot + 1}]} {$row < $size} {incr row} {
            set factor [complex_over [lindex $matrix $row $pivot] [lindex $matrix $pivot $pivot]]
            for {set column $pivot} {$column < $size} {incr column} {
                lset matrix $row $column [complex_minus [lindex $matrix $row $column] \
                    [complex_times $factor [lindex $matrix $pivot $column]]]
            }
            lset vector $row [complex_minus [lindex $vector $row] [complex_times $factor [lindex $vector $pivot]]]
        }
    }

    # Substitute back from the last net
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set column [expr {$row + 1}]} {$column < $size} {incr column} {
            set sum [complex_minus $sum [complex_times [lindex $matrix $row $column] [dict get $volts [lindex $floating $column]]]]
        }
        dict set volts [lindex $floating $row] [complex_over $sum [lindex $matrix $row $row]]
    }

    # Sum the currents into the two driven nets
    set currents [dict create $plus {0.0 0.0} $minus {0.0 0.0}]
    foreach branch $branches {
        lassign $branch first second siemens farads
        set admittance [list $siemens [expr {$omega * $farads}]]
        foreach here [list $first $second] there [list $second $first] {
            if {![dict exists $currents $here] || $here eq $there} { continue }
            set far [expr {[dict exists $volts $there] ? [dict get $volts $there] : {0.0 0.0}}]
            set current [complex_times $admittance [complex_minus [dict get $volts $here] $far]]
            dict set currents $here [complex_plus [dict get $currents $here] $current]
        }
    }
    set difference [complex_minus [dict get $currents $plus] [dict get $currents $minus]]
    return [list [expr {[lindex $difference 0] / 2}] [expr {[lindex $difference 1] / 2}]]
}

# Checks a list of wiring capacitors {net net farads} against a cell's nets and returns them as
# branches. The net 0 is the simulator's ground and is taken as AC ground.
proc tank::wiring_branches {cell wiring} {
    set nets [cell_nets $cell]
    set branches {}
    foreach capacitor $wiring {
        if {[llength $capacitor] != 3} {
            refuse "wiring capacitor '$capacitor' is not {net net farads}"
        }
        lassign $capacitor first second farads
        foreach net [list $first $second] {
            if {$net ni $nets && $net ne "0"} {
                refuse "[dict get $cell path] has no net '$net' for the wiring capacitor '$capacitor'"
            }
        }
        set farads [number "wiring capacitor $first $second" $farads]
        if {$farads < 0} {
            refuse "wiring capacitor '$capacitor' is negative"
        }
        lappend branches [list $first $second 0.0 $farads]
    }
    return $branches
}

# Formula of a switch unit at freq: C_on, C_off, Q_on and Con/Coff, with r_on from the switch's DC run
# and wiring, a list of extra capacitors {net net farads} between the cell's nets.
proc tank::switch_formula {path corner supply celsius r_on freq {wiring {}}} {
    set kit [kit $corner]
    set cell [read_cell $path]
    set parts [switch_parts $cell]
    set r_on [number "R_on" $r_on]
    if {$r_on <= 0} {
        refuse "R_on $r_on ohm is not positive"
    }
    set omega [expr {2 * acos(-1) * $freq}]
    set extra [wiring_branches $cell $wiring]

    # Put each MIM between its port and plate, and what the off devices put on the plate to ground
    set mims {}
    set tops {}
    set shared {}
    set devices {}
    foreach mim [dict get $parts mims] plate [dict get $parts plates] {
        set top [lindex [dict get $cell instances $mim nodes] 0]
        set c_mim [mim_capacitance $kit [dict get $cell instances $mim]]
        lappend mims $c_mim
        lappend tops $top
        lappend shared [list $top $plate 0.0 $c_mim]
        lappend devices [list $plate 0 0.0 [plate_capacitance $kit $cell $parts $plate $supply $celsius]]
    }
    lassign $tops plus minus
    if {$plus eq $minus} {
        refuse "$path has both MIMs on $plus, the drive needs two ports"
    }
    set plates [dict get $parts plates]

    # Join the plates through R_on in the on state. Leave the on devices' capacitances out, since
    # the plates then sit only the drop across half of R_on away from the drive's midpoint.
    set switch [list {*}$plates [expr {1.0 / $r_on}] 0.0]

    # Solve each state with and without the wiring
    set values [dict create]
    foreach {name branches} [list off [concat $shared $devices] on [concat $shared [list $switch]]] {
        foreach {label more} [list devices {} wired $extra] {
            dict set values $name $label [antiphase_admittance [concat $branches $more] $plus $minus $plates $omega]
        }
    }

    # Take C_off from the susceptance, and C_on as the series capacitance of the on admittance.
    # The series reading gives back the MIMs in series exactly when there is no wiring, so
    # Q_on = 1 / (w R_on C_on) keeps the architecture's series RC.
    foreach label {devices wired} {
        set c_off($label) [expr {[lindex [dict get $values off $label] 1] / $omega}]
        set impedance [complex_over {1.0 0.0} [dict get $values on $label]]
        set c_on($label) [expr {-1.0 / ($omega * [lindex $impedance 1])}]
    }
    return [dict create c_on $c_on(wired) c_off $c_off(wired) ratio [expr {$c_on(wired) / $c_off(wired)}] \
        q_on [expr {1.0 / ($omega * $r_on * $c_on(wired))}] r_on $r_on mims $mims \
        c_on_wiring [expr {$c_on(wired) - $c_on(devices)}] c_off_wiring [expr {$c_off(wired) - $c_off(devices)}]]
}

# Returns the varactor's MIM, its junctions, the bias resistor and the nets on either side of the MIM
proc tank::varactor_parts {cell} {
    set path [dict get $cell path]
    set found {}

    # Find the lone MIM and bias resistor
    foreach pattern {*cap_mim* *res_*} role {mim resistor} {
        set names [instances_of $cell $pattern]
        if {[llength $names] != 1} {
            refuse "$path holds [llength $names] instances of $pattern, a varactor unit holds one"
        }
        dict set found $role [lindex $names 0]
    }
    lassign [dict get $cell instances [dict get $found mim] nodes] top junction
    if {$top ni [dict get $cell ports] || $top in {vss vctrl} || $top eq $junction} {
        refuse "$path: the MIM must have its top plate on a port other than vss and vctrl"
    }

    # Check every junction of the comb
    set diodes [instances_of $cell *diode_*]
    if {[llength $diodes] == 0} {
        refuse "$path holds no instance of *diode_*, a varactor unit holds one or more"
    }
    foreach name $diodes {
        lassign [dict get $cell instances $name nodes] anode cathode
        if {$cathode ne $junction || $anode ne "vss"} {
            refuse "$path: the diode $name must have its cathode on the MIM's bottom plate $junction and its anode on vss"
        }
    }

    # Check the bias resistor
    set resistor [dict get $cell instances [dict get $found resistor] nodes]
    if {[lsearch -exact $resistor $junction] < 0 || "vctrl" ni $resistor} {
        refuse "$path: the bias resistor must join $junction to vctrl"
    }
    dict set found diodes $diodes
    dict set found top $top
    dict set found junction $junction
    return $found
}

# Sums a varactor unit's wiring capacitors {net net farads} by where the bench sees them: behind the
# MIM beside the junctions, across the MIM, or across the whole unit. The nets vss, vctrl and the
# simulator's ground 0 are all AC ground there.
proc tank::varactor_wiring {cell parts wiring} {
    set top [dict get $parts top]
    set junction [dict get $parts junction]
    set places [dict create {ground junction} behind {junction top} across {ground top} out]
    set sums [dict create behind 0.0 across 0.0 out 0.0]
    foreach branch [wiring_branches $cell $wiring] {
        lassign $branch first second - farads

        # Name each end by its side of the MIM
        set ends {}
        foreach net [list $first $second] {
            if {$net eq $top} {
                lappend ends top
            } elseif {$net eq $junction} {
                lappend ends junction
            } elseif {$net in {vss vctrl 0}} {
                lappend ends ground
            } else {
                refuse "[dict get $cell path]: the wiring capacitor on $first and $second reaches $net, which is neither plate of the MIM nor AC ground"
            }
        }

        # Add it to its place, leaving out one with both ends on the same side
        set key [lsort $ends]
        if {[dict exists $places $key]} {
            set place [dict get $places $key]
            dict set sums $place [expr {[dict get $sums $place] + $farads}]
        }
    }
    return $sums
}

# Formula of a varactor unit at freq: C and Q at each control voltage given, and Cmax/Cmin, with
# wiring, a list of extra capacitors {net net farads} between the cell's nets
proc tank::varactor_formula {path corner celsius r_bias c_resistor controls freq {wiring {}}} {
    set kit [kit $corner]
    set cell [read_cell $path]
    set parts [varactor_parts $cell]
    set r_bias [number "R_b" $r_bias]
    set c_resistor [number "the resistor's capacitance" $c_resistor]
    if {$r_bias <= 0} {
        refuse "R_b $r_bias ohm is not positive"
    }
    if {$c_resistor < 0} {
        refuse "the resistor's capacitance $c_resistor F is negative"
    }
    set omega [expr {2 * acos(-1) * $freq}]
    set c_mim [mim_capacitance $kit [dict get $cell instances [dict get $parts mim]]]

    # Place the wiring around the MIM
    set sums [varactor_wiring $cell $parts $wiring]
    set c_coupling [expr {$c_mim + [dict get $sums across]}]
    set c_out [dict get $sums out]

    # Record the parts and the wiring
    set result [dict create c_mim $c_mim c_coupling $c_coupling r_bias $r_bias c_resistor $c_resistor \
        junctions [llength [dict get $parts diodes]] wiring_behind [dict get $sums behind] \
        wiring_across [dict get $sums across] wiring_out $c_out]
    set values {}
    foreach volts $controls {
        # Sum the junctions of the comb
        set c_junction 0.0
        foreach name [dict get $parts diodes] {
            set c_junction [expr {$c_junction + [diode_junction $kit [dict get $cell instances $name] $volts $celsius]}]
        }

        # Put the junctions, the resistor's own capacitance and the wiring beside them behind the MIM
        set c_inner [expr {$c_junction + $c_resistor + [dict get $sums behind]}]
        set c_series [series $c_coupling $c_inner]
        set c_total [expr {$c_series + $c_out}]
        lappend values $c_total

        # The bias resistor across C_inner acts at high Q as a series 1 / (w^2 R_b C_inner^2) behind
        # the MIM. C_out adds susceptance without loss, so Q = w R_b C_inner^2 (C_s + C_out) / C_s^2.
        set q [expr {$omega * $r_bias * $c_inner ** 2 * $c_total / $c_series ** 2}]
        dict lappend result points [dict create volts $volts c_junction $c_junction c_inner $c_inner c $c_total q $q]
    }
    dict set result ratio [expr {[tcl::mathfunc::max {*}$values] / [tcl::mathfunc::min {*}$values]}]
    return $result
}
