# Switch cell tests

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

# Draws one command in Magic and extracts it. Returns {state message drc-errors spice painted-layers}
proc switch_draw {name command} {
    set dir [file join $::scratch switch_$name]
    file delete -force $dir
    file mkdir $dir
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set ::env(SWITCH_CASE) $command
    set ::env(SWITCH_OUT) $dir
    catch {exec magic -dnull -noconsole -rcfile $rc [file join $::project tests cases switch_extract.tcl] </dev/null 2>@1} output
    if {![regexp -line {^DRAWN (\S+) ?(.*)$} $output - state message]} {
        error "no result from Magic: $output"
    }
    set errors none
    regexp -line {^DRC (\d+)$} $output - errors
    set painted none
    regexp -line {^PAINTED (\d+)$} $output - painted
    set spice ""
    if {[file exists [file join $dir trial.spice]]} {
        set handle [open [file join $dir trial.spice] r]
        set spice [read $handle]
        close $handle
    }
    return [list $state $message $errors $spice $painted]
}

# Checks a refusal for one numtank line naming the fault, and nothing painted
proc switch_refused {command pattern} {
    lassign [switch_draw refusal $command] state message errors spice painted
    return [list $state [regexp -- $pattern $message] [string match "numtank: *" $message] \
        [expr {[string first "\n" $message] < 0}] $painted]
}

# Reads the devices of an extracted netlist as {model pins values} each
proc switch_devices {spice} {
    set found {}
    foreach line [split [string map {"\n+" " "} $spice] "\n"] {
        if {![regexp {^X\S+\s+(.*)$} $line - rest]} { continue }
        set words [split [regsub -all {\s+} [string trim $rest] " "] " "]
        set pins {}
        set values {}
        set model ""
        foreach word $words {
            if {[regexp {^(\w+)=(\S+)$} $word - key value]} {
                dict set values $key $value
            } elseif {[string match sky130_fd_pr__* $word]} {
                set model [string range $word 14 end]
            } else {
                lappend pins $word
            }
        }
        lappend found [list $model $pins $values]
    }
    return $found
}

# Lists each transistor's sizes and terminals, drain and source sorted
proc switch_transistors {spice} {
    set rows {}
    foreach device [switch_devices $spice] {
        lassign $device model pins values
        if {![string match *fet* $model]} { continue }
        lassign $pins d g s b
        lappend rows [list $model [lsort [list $d $s]] $g $b [dict get $values w] [dict get $values l]]
    }
    return [lsort $rows]
}

# Reads name=value pairs from the XNAME line of a schematic
proc switch_schematic_values {path name} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    if {![regexp -line "^$name \\S.*\$" $text line]} {
        error "no $name in $path"
    }
    set values {}
    foreach {- key value} [regexp -all -inline {(\w+)=(\S+)} $line] {
        dict set values $key $value
    }
    return $values
}

puts "drawing inverter trials"

test inverter-not-number {a width that is not a number is refused} -body {
    switch_refused {numtank::inverter 4 wide 0.5} {nfet width 'wide' is not a number}
} -result {refused 1 1 1 0}

test inverter-nfet-under {an nfet of 0.415 um, just under the minimum, is refused} -body {
    switch_refused {numtank::inverter 4 0.415 0.5} {nfet width 0.415 um is under}
} -result {refused 1 1 1 0}

test inverter-pfet-under {a pfet of 0.415 um, just under the minimum, is refused} -body {
    switch_refused {numtank::inverter 0.415 2 0.5} {pfet width 0.415 um is under}
} -result {refused 1 1 1 0}

test inverter-length-under {a 0.495 um gate, just under the minimum, is refused} -body {
    switch_refused {numtank::inverter 4 2 0.495} {gate length 0.495}
} -result {refused 1 1 1 0}

test inverter-off-grid {a width off the 5 nm grid is refused} -body {
    switch_refused {numtank::inverter 4.001 2 0.5} {grid}
} -result {refused 1 1 1 0}

test inverter-unknown-option {an unknown option is refused} -body {
    switch_refused {numtank::inverter 4 2 0.5 -flip 1} {unknown inverter option '-flip'}
} -result {refused 1 1 1 0}

test inverter-option-without-value {an option without its value is refused} -body {
    switch_refused {numtank::inverter 4 2 0.5 -x} {option '-x' has no value}
} -result {refused 1 1 1 0}

test inverter-garbled-mirror {a mirror flag that is not 0 or 1 is refused} -body {
    switch_refused {numtank::inverter 4 2 0.5 -mirror yes} {-mirror 'yes'}
} -result {refused 1 1 1 0}

test inverter-at-minimum {two 0.42 um devices are drawn clean} -body {
    lrange [switch_draw minimum {numtank::inverter 0.42 0.42 0.5}] 0 2
} -result {ok {} 0}

test inverter-drawn {a drawn inverter extracts as its widths, joined at its pins} -body {
    lassign [switch_draw inverter {numtank::inverter 8 4 0.5}] state message errors spice
    list $state $errors [switch_transistors $spice]
} -result {ok 0 {{nfet_g5v0d10v5 {out vss} in vss 4 0.5} {pfet_g5v0d10v5 {out vdd} in vdd 8 0.5}}}

test inverter-drawn-mirrored {a mirrored inverter with the wider nfet extracts the same way} -body {
    lassign [switch_draw mirrored {numtank::inverter 2 6 0.5 -mirror 1 -x 3 -y -2}] state message errors spice
    list $state $errors [switch_transistors $spice]
} -result {ok 0 {{nfet_g5v0d10v5 {out vss} in vss 6 0.5} {pfet_g5v0d10v5 {out vdd} in vdd 2 0.5}}}

puts "drawing switch unit trials"

test unit-unknown-option {an unknown switch unit option is refused} -body {
    switch_refused {numtank::switch_unit 25.4 -band 1} {unknown switch unit option '-band'}
} -result {refused 1 1 1 0}

test unit-not-number {a side that is not a number is refused} -body {
    switch_refused {numtank::switch_unit big} {side 'big' is not a number}
} -result {refused 1 1 1 0}

test unit-bad-track {a track outside 0 to 3 is refused} -body {
    switch_refused {numtank::switch_unit 25.4 -track 4} {track '4'}
} -result {refused 1 1 1 0}

test unit-own-track-through {a passing track that is the unit's own is refused} -body {
    switch_refused {numtank::switch_unit 25.4 -track 1 -through {1 2}} {repeat a track}
} -result {refused 1 1 1 0}

test unit-side-over {a side one grid step over the bias line's limit is refused} -body {
    switch_refused {numtank::switch_unit 27.79} {at most 27.780 um}
} -result {refused 1 1 1 0}

test unit-side-under {a side under the kit's least MIM side is refused} -body {
    switch_refused {numtank::switch_unit 1.99} {under the kit's least MIM side}
} -result {refused 1 1 1 0}

test unit-side-at-limit {a side at the bias line's limit is drawn clean} -body {
    lrange [switch_draw limit {numtank::switch_unit 27.78}] 0 2
} -result {ok {} 0}

# Draw the first unit once for the measurements below
set unit [switch_draw unit {numtank::switch_unit 25.4}]
set unit_devices [switch_devices [lindex $unit 3]]
set plates [dict create]
foreach device $unit_devices {
    lassign $device model pins values
    if {$model eq "cap_mim_m3_1"} {
        dict set plates [lindex $pins 0] [list [lindex $pins 1] [dict get $values w] [dict get $values l]]
    }
}

test unit-drawn-clean {the first unit is drawn with no full-rule error} -body {
    lrange $unit 0 2
} -result {ok {} 0}

test unit-plates {each top plate is a 25.4 um square on its port} -body {
    list [lrange [dict get $plates outp] 1 2] [lrange [dict get $plates outn] 1 2]
} -result {{25.4 25.4} {25.4 25.4}}

test unit-switch-fingers {the switch is 20 fingers of 20 by 0.5 um between the two bottom plates} -body {
    set a [lindex [dict get $plates outp] 0]
    set b [lindex [dict get $plates outn] 0]
    set fingers {}
    foreach device $unit_devices {
        lassign $device model pins values
        lassign $pins d g s
        if {[lsort [list $d $s]] eq [lsort [list $a $b]]} {
            lappend fingers [list $model [dict get $values w] [dict get $values l]]
        }
    }
    list [llength $fingers] [lsort -unique $fingers]
} -result {20 {{nfet_g5v0d10v5 20 0.5}}}

test unit-shunts-and-dummies {each plate has one 5 um shunt to vss, and a has the two end dummies} -body {
    set a [lindex [dict get $plates outp] 0]
    set b [lindex [dict get $plates outn] 0]
    set found {}
    foreach device $unit_devices {
        lassign $device model pins values
        lassign $pins d g s
        if {![string match *fet* $model]} { continue }
        foreach {plate name} [list $a a $b b] {
            if {[lsort [list $d $s]] eq [lsort [list $plate vss]]} {
                lappend found [list $name [expr {$g eq "vss" ? "dummy" : "shunt"}] [dict get $values w] [dict get $values l]]
            }
        }
    }
    lsort $found
} -result {{a dummy 20 0.5} {a dummy 20 0.5} {a shunt 5 0.5} {b shunt 5 0.5}}

test unit-resistors {each plate has one 20 um xhigh_po_0p35 resistor to the same bias node} -body {
    set found {}
    set ends {}
    foreach device $unit_devices {
        lassign $device model pins values
        if {[string match res_* $model]} {
            lappend found [list $model [dict get $values l] [lindex $pins 2]]
            lappend ends {*}[lrange $pins 0 1]
        }
    }
    set plate_nets [list [lindex [dict get $plates outp] 0] [lindex [dict get $plates outn] 0]]
    set others {}
    foreach net $ends {
        if {$net ni $plate_nets} { lappend others $net }
    }
    list [lsort $found] [llength [lsort -unique $others]]
} -result {{{res_xhigh_po_0p35 20 vss} {res_xhigh_po_0p35 20 vss}} 1}

test unit-junctions {the drawn junction totals on a and b equal the schematic's} -body {
    set a [lindex [dict get $plates outp] 0]
    set b [lindex [dict get $plates outn] 0]
    set drawn [dict create a_area 0 a_perimeter 0 b_area 0 b_perimeter 0]
    foreach device $unit_devices {
        lassign $device model pins values
        lassign $pins d g s
        if {$model ne "nfet_g5v0d10v5" || [dict get $values w] != 20} { continue }
        foreach {net area perimeter} [list $d ad pd $s as ps] {
            foreach {plate name} [list $a a $b b] {
                if {$net eq $plate} {
                    dict set drawn ${name}_area [expr {[dict get $drawn ${name}_area] + [dict get $values $area]}]
                    dict set drawn ${name}_perimeter [expr {[dict get $drawn ${name}_perimeter] + [dict get $values $perimeter]}]
                }
            }
        }
    }
    set path [file join $::project cells switch_unit_1.spice]
    set switch [switch_schematic_values $path XSW]
    set dummies [list [switch_schematic_values $path XDA] [switch_schematic_values $path XDB]]
    set schematic [dict create \
        a_area [expr {20 * [dict get $switch ad] + [dict get [lindex $dummies 0] ad] + [dict get [lindex $dummies 1] ad]}] \
        a_perimeter [expr {20 * [dict get $switch pd] + [dict get [lindex $dummies 0] pd] + [dict get [lindex $dummies 1] pd]}] \
        b_area [expr {20 * [dict get $switch as]}] \
        b_perimeter [expr {20 * [dict get $switch ps]}]]
    set rows {}
    foreach key {a_area a_perimeter b_area b_perimeter} {
        lappend rows [format "%s %.3f %.3f" $key [dict get $drawn $key] [dict get $schematic $key]]
    }
    set rows
} -result {{a_area 81.400 81.400} {a_perimeter 448.140 448.140} {b_area 74.000 74.000} {b_perimeter 407.400 407.400}}

cleanupTests
