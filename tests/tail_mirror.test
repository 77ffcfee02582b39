# Tail mirror tests

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

# Draws one command in Magic and extracts it. Returns a dict of state,
# message, painted, drc, figures, units (Magic units a um), ports and devices.
proc tail_draw {name command} {
    set dir [file join $::scratch tail_$name]
    file delete -force $dir
    file mkdir $dir
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set ::env(TAIL_CASE) $command
    set ::env(TAIL_OUT) $dir
    catch {exec magic -dnull -noconsole -rcfile $rc [file join $::project tests cases tail_extract.tcl] </dev/null 2>@1} output
    if {![regexp -line {^DRAWN (\S+) ?(.*)$} $output - state message]} {
        error "no result from Magic: $output"
    }
    set result [dict create state $state message $message painted none drc none units none figures {} ports {} devices {}]
    if {[regexp -line {^PAINTED (\d+)$} $output - painted]} { dict set result painted $painted }
    if {[regexp -line {^DRC (\d+)$} $output - errors]} { dict set result drc $errors }
    if {[regexp -line {^UNITS (\d+)$} $output - units]} { dict set result units $units }
    foreach {- key value} [regexp -all -inline -line {^FIGURE (\S+) (.*)$} $output] {
        dict set result figures $key $value
    }
    set spice [file join $dir trial.spice]
    if {[file exists $spice]} {
        set handle [open $spice r]
        set text [read $handle]
        close $handle
        if {[regexp -line {^\.subckt trial (.*)$} $text - ports]} { dict set result ports [string trim $ports] }
    }
    set ext [file join $dir trial.ext]
    if {[file exists $ext]} { dict set result devices [tail_devices $ext] }
    return $result
}

# Reads each transistor of a Magic .ext file as a dict of model, x, w, l, gate and diffusion
proc tail_devices {path} {
    set handle [open $path r]
    set lines [split [read $handle] "\n"]
    close $handle
    set devices {}
    foreach line $lines {
        if {![string match "device *" $line]} { continue }
        set words [lrange [regexp -all -inline {"[^"]*"|\S+} $line] 2 end]
        lassign $words model x0 y0 x1 y1
        set values {}
        set nets {}
        foreach word [lrange $words 5 end] {
            if {[regexp {^(\w+)=(\S+)$} $word - key value]} {
                dict set values $key $value
            } elseif {[string match {"*"} $word]} {
                lappend nets [string trim $word {"}]
            }
        }
        set diffusion [lsort [lrange $nets 2 end]]
        lappend devices [dict create model $model x $x0 w [dict get $values w] l [dict get $values l] \
            body [lindex $nets 0] gate [lindex $nets 1] diffusion $diffusion]
    }
    return $devices
}

# Checks a refusal for one numtank line naming the fault, and nothing painted
proc tail_refused {command pattern} {
    set result [tail_draw refusal $command]
    set message [dict get $result message]
    return [list [dict get $result state] [regexp -- $pattern $message] [string match "numtank: *" $message] \
        [expr {[string first "\n" $message] < 0}] [dict get $result painted]]
}

# Sorts the extracted transistors into units, references, dummies tied
# whole to vss, dummies hanging from ibias or tail, and any other, with the
# sizes found in um
proc tail_census {result} {
    set units [dict get $result units]
    set counts [dict create unit 0 reference 0 shorted 0 ibias 0 tail 0 other 0]
    set sizes {}
    foreach device [dict get $result devices] {
        set gate [dict get $device gate]
        set diffusion [dict get $device diffusion]
        if {$gate eq "ibias" && $diffusion eq {tail vss}} {
            dict incr counts unit
        } elseif {$gate eq "ibias" && $diffusion eq {ibias vss}} {
            dict incr counts reference
        } elseif {$gate eq "vss" && $diffusion eq {vss vss}} {
            dict incr counts shorted
        } elseif {$gate eq "vss" && $diffusion in {{ibias vss} {tail vss}}} {
            dict incr counts [lindex $diffusion 0]
        } else {
            dict incr counts other
        }
        lappend sizes [list [expr {[dict get $device w] / double($units)}] [expr {[dict get $device l] / double($units)}]]
    }
    return [list $counts [lsort -unique $sizes]]
}

# Measures how far the reference lies from the units' centroid and from the
# row's centre, in finger pitches
proc tail_offsets {result} {
    set units [dict get $result units]
    set pitch [dict get $result figures pitch]
    set sum 0.0
    set count 0
    set all 0.0
    foreach device [dict get $result devices] {
        set x [expr {[dict get $device x] / double($units)}]
        set all [expr {$all + $x}]
        if {[dict get $device gate] ne "ibias"} { continue }
        if {[dict get $device diffusion] eq {ibias vss}} {
            set reference $x
        } else {
            set sum [expr {$sum + $x}]
            incr count
        }
    }
    set middle [expr {$all / [llength [dict get $result devices]]}]
    return [list [expr {abs($reference - $sum / $count) / $pitch}] [expr {abs($reference - $middle) / $pitch}]]
}

puts "drawing tail mirror refusals"

test count-zero {a unit count of 0 is refused} -body {
    tail_refused {numtank::tail_mirror 0 4 0.5} {unit count '0' is not a positive integer}
} -result {refused 1 1 1 0}

test count-fraction {a unit count of 2.5 is refused} -body {
    tail_refused {numtank::tail_mirror 2.5 4 0.5} {unit count '2.5' is not a positive integer}
} -result {refused 1 1 1 0}

test count-negative {a unit count of -2 is refused} -body {
    tail_refused {numtank::tail_mirror -2 4 0.5} {unit count '-2' is not a positive integer}
} -result {refused 1 1 1 0}

test count-garbled {a unit count that is not a number is refused} -body {
    tail_refused {numtank::tail_mirror ten 4 0.5} {unit count 'ten' is not a positive integer}
} -result {refused 1 1 1 0}

test count-one {a single unit, which cannot flank the reference, is refused} -body {
    tail_refused {numtank::tail_mirror 1 4 0.5} {unit count 1 is odd}
} -result {refused 1 1 1 0}

test count-odd {99 units, one short of the mirror's 100, are refused} -body {
    tail_refused {numtank::tail_mirror 99 4 0.5} {unit count 99 is odd}
} -result {refused 1 1 1 0}

test width-under {a 0.415 um finger, just under the thick-oxide minimum, is refused} -body {
    tail_refused {numtank::tail_mirror 100 0.415 0.5} {finger width 0.415 um is under the thick-oxide minimum}
} -result {refused 1 1 1 0}

test length-under {a 0.495 um gate, just under the thick-oxide minimum, is refused} -body {
    tail_refused {numtank::tail_mirror 100 4 0.495} {gate length 0.495 um is under the thick-oxide minimum}
} -result {refused 1 1 1 0}

test width-garbled {a width that is not a number is refused} -body {
    tail_refused {numtank::tail_mirror 100 wide 0.5} {mirror width 'wide' is not a number}
} -result {refused 1 1 1 0}

test length-garbled {a length that is not a number is refused} -body {
    tail_refused {numtank::tail_mirror 100 4 {}} {mirror length '' is not a number}
} -result {refused 1 1 1 0}

test x-garbled {a position that is not a number is refused} -body {
    tail_refused {numtank::tail_mirror 100 4 0.5 left} {mirror x 'left' is not a number}
} -result {refused 1 1 1 0}

test width-off-grid {a width off the 5 nm grid is refused} -body {
    tail_refused {numtank::tail_mirror 100 4.001 0.5} {mirror width 4.001 um must lie on the}
} -result {refused 1 1 1 0}

test y-off-grid {a position off the 5 nm grid is refused} -body {
    tail_refused {numtank::tail_mirror 100 4 0.5 0 0.001} {mirror y 0.001 um must lie on the}
} -result {refused 1 1 1 0}

test width-no-room {a 1.415 um finger, just too narrow for both buses' vias, is refused} -body {
    tail_refused {numtank::tail_mirror 100 1.415 0.5} {no room for the tail and vss vias \(at least 1.420 um\)}
} -result {refused 1 1 1 0}

test width-too-wide {a 24.005 um finger, just past latch-up reach, is refused} -body {
    tail_refused {numtank::tail_mirror 100 24.005 0.5} {15 um from the ring \(at most 24 um\)}
} -result {refused 1 1 1 0}

puts "drawing tail mirrors at their limits"

test narrowest {two units at 1.42 um are drawn clean, a dummy of each half on tail} -body {
    set result [tail_draw narrowest {numtank::tail_mirror 2 1.42 0.5}]
    list [dict get $result state] [dict get $result drc] {*}[tail_census $result]
} -result {ok 0 {unit 2 reference 1 shorted 3 ibias 1 tail 2 other 0} {{1.42 0.5}}}

test widest {two units at 24 um are drawn clean, the buses set by the row} -body {
    set result [tail_draw widest {numtank::tail_mirror 2 24 0.5}]
    list [dict get $result state] [dict get $result drc] {*}[tail_census $result] \
        [dict get $result figures tail] [dict get $result figures vss]
} -result {ok 0 {unit 2 reference 1 shorted 3 ibias 1 tail 2 other 0} {{24.0 0.5}} 13.070 13.480}

puts "drawing the tail mirror of the VCO core"

test built {100 units of 4/0.5 um are drawn clean, the buses at 3.5 um} -body {
    set ::built [tail_draw built {numtank::tail_mirror 100 4 0.5}]
    list [dict get $::built state] [dict get $::built drc] [dict get $::built ports] \
        [dict get $::built figures tail] [dict get $::built figures vss]
} -result {ok 0 {ibias tail vss} 3.500 3.500}

test built-devices {the built mirror extracts as 101 active units of 4/0.5 um and six dummies} -body {
    tail_census $::built
} -result {{unit 100 reference 1 shorted 5 ibias 1 tail 0 other 0} {{4.0 0.5}}}

test built-centre {the reference lies within one pitch of the units' centroid and the row's centre} -body {
    lassign [tail_offsets $::built] from_units from_row
    puts "reference offset: [format %.3f $from_units] pitch from the units, [format %.3f $from_row] from the row"
    list [expr {$from_units < 1}] [expr {$from_row < 1}] [dict get $::built figures reference] [dict get $::built figures centre]
} -result {1 1 46.730 46.730}

test moved {six units of 2.5/0.6 um at (3, -2) follow their parameters, with odd halves} -body {
    set result [tail_draw moved {numtank::tail_mirror 6 2.5 0.6 3 -2}]
    lassign [tail_offsets $result] from_units from_row
    list [dict get $result state] [dict get $result drc] {*}[tail_census $result] \
        [expr {$from_units < 1}] [expr {$from_row < 1}] [dict get $result figures pitch]
} -result {ok 0 {unit 6 reference 1 shorted 3 ibias 1 tail 2 other 0} {{2.5 0.6}} 1 1 0.970}

cleanupTests
