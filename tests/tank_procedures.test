# Tank procedure tests

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

# Calls one numtank command in a fresh cell inside Magic and returns
# {ok|refused message painted-layers}
proc try_draw {command} {
    set output [magic_run [string map [list @PATH@ [file join $::project numtank] @COMMAND@ $command] {
        lappend auto_path @PATH@
        package require numtank
        cellname rename (UNNAMED) trial
        load trial
        set status [catch {@COMMAND@} message]
        box values -500um -500um 500um 500um
        select area
        puts "RESULT [list [expr {$status ? {refused} : {ok}}] [expr {$status ? $message : {}}] [lindex [what -list] 0]]"
    }]]
    if {![regexp -line {^RESULT (.*)$} $output - result]} {
        error "no result from Magic: $output"
    }
    return $result
}

# Refused: one line naming the fault, and nothing painted
proc refusal {command pattern} {
    lassign [try_draw $command] state message layers
    return [list $state [regexp -- $pattern $message] [string match "numtank: *" $message] \
        [expr {[string first "\n" $message] < 0}] [llength $layers]]
}

# Draws one command in a fresh cell and returns a dict of what it returned,
# the bounding box in um of each named layer as Magic reads it back, the
# count of full-rule DRC errors and the device lines that extraction gives
proc tank_measure {command layers} {
    set name tank_[pid]_[clock clicks]
    set output [magic_run [string map [list @PATH@ [file join $::project numtank] @SCRATCH@ $::scratch \
        @NAME@ $name @COMMAND@ $command @LAYERS@ $layers] {
        lappend auto_path @PATH@
        package require numtank
        cd @SCRATCH@
        cellname rename (UNNAMED) @NAME@
        load @NAME@
        set drawn [@COMMAND@]

        # Read back each layer's extent
        units microns
        set boxes {}
        foreach layer {@LAYERS@} {
            select clear
            box values -500um -500um 500um 500um
            select area $layer
            lappend boxes $layer [lmap value [select bbox] {format %.3f $value}]
        }

        # Extract before the DRC style changes, since Magic then finds no poly resistor
        extract all
        ext2spice lvs
        ext2spice -o @NAME@.spice
        set handle [open @NAME@.spice]
        set netlist [read $handle]
        close $handle
        file delete @NAME@.spice @NAME@.ext

        # Check the full rules
        select top cell
        drc style drc(full)
        drc check
        drc catchup
        set errors [drc list count total]
        puts "RESULT [list drawn $drawn boxes $boxes errors $errors devices [regexp -all -inline -line {^X.*$} $netlist]]"
    }]]
    if {![regexp -line {^RESULT (.*)$} $output - result]} {
        error "no result from Magic: $output"
    }
    return $result
}

# Returns the value of one parameter on an extracted device line
proc device_parameter {line name} {
    if {![regexp "(?:^| )$name=(\\S+)" $line - value]} {
        return none
    }
    return $value
}

# Compares two numbers within half a grid step
proc same_length {a b} {
    expr {abs($a - $b) < 0.0025}
}

puts "refusing bad tank procedure inputs"

test mim-side-at-least {a MIM of the kit's least side, 2 um, is drawn clean} -body {
    set result [tank_measure {numtank::mim_cap 2 0 0} {mimcap}]
    list [dict get $result errors] [lindex [dict get $result devices] 0 3]
} -result {0 sky130_fd_pr__cap_mim_m3_1}

test mim-side-under {a MIM side of 1.995 um, just under the kit's least, is refused} -body {
    refusal {numtank::mim_cap 1.995 0 0} {under the kit's least side of 2.0 um}
} -result {refused 1 1 1 0}

test mim-height-under {a MIM height of 1.995 um, just under the kit's least, is refused} -body {
    refusal {numtank::mim_cap 20 0 0 1.995} {MIM height 1.995 um is under the kit's least side of 2.0 um}
} -result {refused 1 1 1 0}

test mim-height-off-grid {a MIM height off the 5 nm grid is refused} -body {
    refusal {numtank::mim_cap 20 0 0 30.502} {height 30.502 um must lie on the 0.005 um grid}
} -result {refused 1 1 1 0}

test mim-side-not-number {a MIM side that is not a number is refused} -body {
    refusal {numtank::mim_cap wide 0 0} {side 'wide' is not a number}
} -result {refused 1 1 1 0}

test mim-corner-not-number {a MIM corner that is not a number is refused} -body {
    refusal {numtank::mim_cap 25.4 0 {}} {y '' is not a number}
} -result {refused 1 1 1 0}

test mim-off-grid {a MIM side off the 5 nm grid is refused} -body {
    refusal {numtank::mim_cap 25.402 0 0} {side 25.402 um must lie on the 0.005 um grid}
} -result {refused 1 1 1 0}

test mim-corner-off-grid {a MIM corner off the 5 nm grid is refused} -body {
    refusal {numtank::mim_cap 25.4 0.001 0} {x 0.001 um must lie on the 0.005 um grid}
} -result {refused 1 1 1 0}

test mim-missing-input {a MIM call without its corner fails and paints nothing} -body {
    lassign [try_draw {numtank::mim_cap 25.4}] state message layers
    list $state [string match "wrong # args*" $message] [llength $layers]
} -result {refused 1 0}

test resistor-unknown-kind {a resistor kind that is not a known one is refused} -body {
    refusal {numtank::poly_resistor high_po_0p69 4.3 0 0} {unknown resistor kind 'high_po_0p69'}
} -result {refused 1 1 1 0}

test resistor-short-high {a 1.41 um resistor of 0.505 um, past the kit's 0.5 but short of the body rule, is refused} -body {
    refusal {numtank::poly_resistor high_po_1p41 0.505 0 0} {length 0.505 um is under the least of 0.510 um}
} -result {refused 1 1 1 0}

test resistor-short-xhigh {a 0.35 um resistor of 0.505 um is refused} -body {
    refusal {numtank::poly_resistor xhigh_po_0p35 0.505 0 0} {length 0.505 um is under the least of 0.510 um}
} -result {refused 1 1 1 0}

test resistor-at-least-xhigh {a 0.35 um resistor of the least length, 0.51 um, is drawn clean} -body {
    set result [tank_measure {numtank::poly_resistor xhigh_po_0p35 0.51 0 0} {uhrpoly}]
    set device [lindex [dict get $result devices] 0]
    list [dict get $result errors] [lindex $device 4] [same_length [device_parameter $device l] 0.51]
} -result {0 sky130_fd_pr__res_xhigh_po_0p35 1}

test resistor-at-least {a 1.41 um resistor of the least length, 0.51 um, is drawn clean} -body {
    set result [tank_measure {numtank::poly_resistor high_po_1p41 0.51 0 0} {xhrpoly}]
    set device [lindex [dict get $result devices] 0]
    list [dict get $result errors] [lindex $device 4] [same_length [device_parameter $device l] 0.51]
} -result {0 sky130_fd_pr__res_high_po_1p41 1}

test resistor-not-number {a resistor length that is not a number is refused} -body {
    refusal {numtank::poly_resistor xhigh_po_0p35 long 0 0} {length 'long' is not a number}
} -result {refused 1 1 1 0}

test resistor-off-grid {a resistor length off the 5 nm grid is refused} -body {
    refusal {numtank::poly_resistor high_po_1p41 4.302 0 0} {length 4.302 um must lie on the 0.005 um grid}
} -result {refused 1 1 1 0}

test resistor-missing-input {a resistor call without its length fails and paints nothing} -body {
    lassign [try_draw {numtank::poly_resistor high_po_1p41}] state message layers
    list $state [string match "wrong # args*" $message] [llength $layers]
} -result {refused 1 0}

test junction-too-small {a junction of 0.455 um, too small for its contact, is refused} -body {
    refusal {numtank::junction 0.455 0 0} {side 0.455 um is too small for its contact \(at least 0.460 um\)}
} -result {refused 1 1 1 0}

test junction-at-least {a junction of 0.46 um, the least its contact allows, is drawn clean} -body {
    set result [tank_measure {numtank::junction 0.46 0 0} {ndiode}]
    list [dict get $result errors] [lindex [dict get $result devices] 0 3]
} -result {0 sky130_fd_pr__diode_pw2nd_05v5}

test junction-not-number {a junction side that is not a number is refused} -body {
    refusal {numtank::junction 8x8 0 0} {side '8x8' is not a number}
} -result {refused 1 1 1 0}

test junction-off-grid {a junction side off the 5 nm grid is refused} -body {
    refusal {numtank::junction 84.001 0 0} {side 84.001 um must lie on the 0.005 um grid}
} -result {refused 1 1 1 0}

test striped-width-under {striped stripes of 0.315 um, just under their contact pad, are refused} -body {
    refusal {numtank::striped_junction 0.315 5 4 2 0 0} {width 0.315 um is under its contact pad \(0.320 um\)}
} -result {refused 1 1 1 0}

test striped-length-under {striped stripes 1.425 um long, just under their contact and strap, are refused} -body {
    refusal {numtank::striped_junction 1.5 1.425 4 2 0 0} {length 1.425 um is under its contact and strap \(1.430 um\)}
} -result {refused 1 1 1 0}

test striped-least {stripes of 0.32 by 1.43 um, the least the rules allow, are drawn clean} -body {
    set result [tank_measure {numtank::striped_junction 0.32 1.43 2 1 0 0} {ndiode}]
    list [dict get $result errors] [llength [dict get $result devices]]
} -result {0 2}

test striped-count-zero {a striped junction of no stripes is refused} -body {
    refusal {numtank::striped_junction 1.5 5 0 2 0 0} {stripes '0' is not a whole number of at least 1}
} -result {refused 1 1 1 0}

test striped-rows-not-whole {a striped junction of 1.5 rows is refused} -body {
    refusal {numtank::striped_junction 1.5 5 4 1.5 0 0} {rows '1.5' is not a whole number of at least 1}
} -result {refused 1 1 1 0}

test striped-off-grid {a stripe width off the 5 nm grid is refused} -body {
    refusal {numtank::striped_junction 1.502 5 4 2 0 0} {width 1.502 um must lie on the 0.005 um grid}
} -result {refused 1 1 1 0}

test striped-not-number {a stripe length that is not a number is refused} -body {
    refusal {numtank::striped_junction 1.5 long 4 2 0 0} {length 'long' is not a number}
} -result {refused 1 1 1 0}

test comb-width-under {comb stripes of 0.245 um, just under their contact, are refused} -body {
    refusal {numtank::comb_junction 0.245 40 4 0 0} {width 0.245 um is under its contact and fingers \(0.250 um\)}
} -result {refused 1 1 1 0}

test comb-width-fingers {with 0.8 um fingers, comb stripes of 1.165 um, just too narrow for their met1 space, are refused} -body {
    refusal {dict set numtank::comb_rule finger 0.8; dict set numtank::comb_rule tap_finger 0.8; numtank::comb_junction 1.165 40 4 0 0} \
        {width 1.165 um is under its contact and fingers \(1.170 um\)}
} -result {refused 1 1 1 0}

test comb-finger-narrow {a comb stripe finger of 0.225 um, just under its mcon's cover, is refused} -body {
    refusal {dict set numtank::comb_rule finger 0.225; numtank::comb_junction 1.5 40 4 0 0} {finger 0.225 um does not cover its mcon \(0.230 um\)}
} -result {refused 1 1 1 0}

test comb-length-under {comb stripes 0.41 um long, whose tap strips fall just under the least tap area, are refused} -body {
    refusal {numtank::comb_junction 1.5 0.41 4 0 0} {length 0.41 um is under its contact and the tap's least area \(0.415 um\)}
} -result {refused 1 1 1 0}

test comb-least {comb stripes of 0.25 by 0.415 um, the least the rules allow, are drawn clean} -body {
    set result [tank_measure {numtank::comb_junction 0.25 0.415 2 0 0} {ndiode}]
    list [dict get $result errors] [llength [dict get $result devices]]
} -result {0 2}

test comb-count-zero {a comb junction of no stripes is refused} -body {
    refusal {numtank::comb_junction 1.5 40 0 0 0} {stripes '0' is not a whole number of at least 1}
} -result {refused 1 1 1 0}

test comb-off-grid {a comb stripe length off the 5 nm grid is refused} -body {
    refusal {numtank::comb_junction 1.5 40.002 4 0 0} {length 40.002 um must lie on the 0.005 um grid}
} -result {refused 1 1 1 0}

test comb-not-number {a comb stripe width that is not a number is refused} -body {
    refusal {numtank::comb_junction wide 40 4 0 0} {width 'wide' is not a number}
} -result {refused 1 1 1 0}

test comb-toward-unknown {a comb junction toward down is refused} -body {
    refusal {numtank::comb_junction 1.5 40 4 0 0 down} {toward 'down' is not up, right or left}
} -result {refused 1 1 1 0}

puts "measuring drawn tank devices"

test mim-drawn {a 25.4 um MIM reads back at its side, with its plates, and extracts as the kit's cap} -body {
    set result [tank_measure {numtank::mim_cap 25.4 3 5} {mimcap metal3 metal4}]
    set boxes [dict get $result boxes]
    lassign [dict get $boxes mimcap] c0 c1 c2 c3
    lassign [dict get $boxes metal3] b0 b1 b2 b3
    set device [lindex [dict get $result devices] 0]
    list [same_length [expr {$c2 - $c0}] 25.4] [same_length [expr {$c3 - $c1}] 25.4] [same_length $c0 3] [same_length $c1 5] \
        [same_length [expr {$c0 - $b0}] 0.14] [same_length [expr {$b3 - $c3}] 0.14] \
        [expr {[dict get $boxes metal4] eq [dict get $result drawn met4]}] \
        [expr {[dict get $boxes metal3] eq [dict get $result drawn met3]}] \
        [dict get $result errors] [llength [dict get $result devices]] [lindex $device 3] \
        [same_length [device_parameter $device w] 25.4] [same_length [device_parameter $device l] 25.4]
} -result {1 1 1 1 1 1 1 1 0 1 sky130_fd_pr__cap_mim_m3_1 1 1}

test mim-drawn-height {a MIM 20 um wide and 30.5 um tall reads back at both sizes and extracts with that w and l} -body {
    set result [tank_measure {numtank::mim_cap 20 1 2 30.5} {mimcap}]
    lassign [dict get $result boxes mimcap] c0 c1 c2 c3
    set device [lindex [dict get $result devices] 0]
    set sizes [lsort -real [list [device_parameter $device w] [device_parameter $device l]]]
    list [same_length [expr {$c2 - $c0}] 20] [same_length [expr {$c3 - $c1}] 30.5] \
        [dict get $result drawn height] [dict get $result errors] \
        [same_length [lindex $sizes 0] 20] [same_length [lindex $sizes 1] 30.5]
} -result {1 1 30.5 0 1 1}

test resistor-drawn-high {a 4.3 um high_po 1.41 resistor reads back at its width and extracts with l 4.3} -body {
    set result [tank_measure {numtank::poly_resistor high_po_1p41 4.3 2 3} {xhrpoly xpc metal1}]
    set boxes [dict get $result boxes]
    lassign [dict get $boxes xhrpoly] r0 r1 r2 r3
    lassign [dict get $boxes metal1] m0 m1 m2 m3
    set device [lindex [dict get $result devices] 0]
    list [same_length [expr {$r2 - $r0}] 1.41] [same_length [expr {$r3 - $r1 + 0.16}] 4.3] \
        [same_length $m1 [lindex [dict get $result drawn ends bottom] 1]] [same_length $m3 [lindex [dict get $result drawn ends top] 3]] \
        [dict get $result errors] [llength [dict get $result devices]] [lindex $device 4] [same_length [device_parameter $device l] 4.3]
} -result {1 1 1 1 0 1 sky130_fd_pr__res_high_po_1p41 1}

test resistor-drawn-xhigh {a 10 um xhigh_po 0.35 resistor reads back at its width and extracts with l 10} -body {
    set result [tank_measure {numtank::poly_resistor xhigh_po_0p35 10 0 0} {uhrpoly}]
    lassign [dict get $result boxes uhrpoly] r0 r1 r2 r3
    set device [lindex [dict get $result devices] 0]
    list [same_length [expr {$r2 - $r0}] 0.35] [same_length [expr {$r3 - $r1 + 0.16}] 10] \
        [dict get $result errors] [lindex $device 4] [same_length [device_parameter $device l] 10]
} -result {1 1 0 sky130_fd_pr__res_xhigh_po_0p35 1}

test junction-drawn {a 12.5 um junction reads back at its side, area and perimeter inside its ring} -body {
    set result [tank_measure {numtank::junction 12.5 1 2} {ndiode mvpsd metal2}]
    set boxes [dict get $result boxes]
    lassign [dict get $boxes ndiode] d0 d1 d2 d3
    set side [expr {$d2 - $d0}]
    set device [lindex [dict get $result devices] 0]

    # The tech file's device line writes area in um2 times 1e12 and perimeter in um times 1e6
    list [same_length $side 12.5] [same_length [expr {$d3 - $d1}] 12.5] \
        [same_length [expr {$side * $side}] [dict get $result drawn area]] [same_length [expr {4 * $side}] [dict get $result drawn perimeter]] \
        [expr {[dict get $boxes mvpsd] eq [dict get $result drawn ring]}] \
        [expr {[dict get $boxes metal2] eq [dict get $result drawn met2]}] \
        [dict get $result errors] [llength [dict get $result devices]] [lindex $device 3] \
        [same_length [expr {[device_parameter $device area] / 1e12}] 156.25] [same_length [expr {[device_parameter $device perim] / 1e6}] 50]
} -result {1 1 1 1 1 1 0 1 sky130_fd_pr__diode_pw2nd_05v5 1 1}

test striped-drawn {2 rows of 4 stripes of 1.5 by 5 um extract as 8 junctions whose area and perimeter add up to the drawn figures, inside the returned box} -body {
    set result [tank_measure {numtank::striped_junction 1.5 5 4 2 1 2} {ndiode metal1 metal2}]
    set boxes [dict get $result boxes]
    set drawn [dict get $result drawn]
    set devices [dict get $result devices]
    set area 0.0
    set perimeter 0.0
    foreach device $devices {
        set area [expr {$area + [device_parameter $device area] / 1e12}]
        set perimeter [expr {$perimeter + [device_parameter $device perim] / 1e6}]
    }
    lassign [dict get $drawn box] x0 y0 x1 y1
    lassign [dict get $boxes metal2] s0 - s2 -
    lassign [dict get $boxes metal1] - m1 - m3
    list [dict get $result errors] [llength $devices] [lsort -unique [lmap device $devices {lindex $device 3}]] \
        [same_length $area 60] [same_length $perimeter 104] \
        [same_length [dict get $drawn area] 60] [same_length [dict get $drawn perimeter] 104] \
        [same_length $s0 $x0] [same_length $s2 $x1] [same_length $m1 $y0] [same_length $m3 $y1] \
        [llength [dict get $drawn straps]] [llength [dict get $drawn bars]] [llength [dict get $drawn collectors]]
} -result {0 8 sky130_fd_pr__diode_pw2nd_05v5 1 1 1 1 1 1 1 1 2 3 2}

test comb-drawn {4 comb stripes of 1.5 by 10 um extract as 4 junctions on one anode and one cathode net, whose area and perimeter add up to the drawn figures, inside the returned box} -body {
    set result [tank_measure {numtank::comb_junction 1.5 10 4 1 2} {ndiode metal1}]
    set drawn [dict get $result drawn]
    set devices [dict get $result devices]
    set area 0.0
    set perimeter 0.0
    foreach device $devices {
        set area [expr {$area + [device_parameter $device area] / 1e12}]
        set perimeter [expr {$perimeter + [device_parameter $device perim] / 1e6}]
    }
    lassign [dict get $drawn box] x0 y0 x1 y1
    lassign [dict get $result boxes metal1] m0 m1 m2 m3
    lassign [dict get $drawn anode_bus] - a1 - -
    lassign [dict get $drawn cathode_bus] - - - c3
    list [dict get $result errors] [llength $devices] [lsort -unique [lmap device $devices {lindex $device 3}]] \
        [llength [lsort -unique [lmap device $devices {lindex $device 1}]]] \
        [llength [lsort -unique [lmap device $devices {lindex $device 2}]]] \
        [same_length $area 60] [same_length $perimeter 92] \
        [same_length [dict get $drawn area] 60] [same_length [dict get $drawn perimeter] 92] \
        [same_length $m0 $x0] [same_length $m2 $x1] [same_length $m1 $y0] [same_length $m3 $y1] \
        [same_length $a1 $y0] [same_length $c3 $y1] [same_length [dict get $drawn pitch] 2.21]
} -result {0 4 sky130_fd_pr__diode_pw2nd_05v5 1 1 1 1 1 1 1 1 1 1 1 1 1}

test comb-drawn-lying {4 comb stripes of 1.5 by 10 um lying toward right and toward left keep their junctions and area, with the anode bus on the side they name and the box turned} -body {
    set up [tank_measure {numtank::comb_junction 1.5 10 4 1 2} {metal1}]
    lassign [dict get $up drawn box] u0 u1 u2 u3
    set figures {}
    foreach toward {right left} {
        set result [tank_measure [list numtank::comb_junction 1.5 10 4 1 2 $toward] {metal1}]
        set drawn [dict get $result drawn]
        set devices [dict get $result devices]
        lassign [dict get $drawn box] x0 y0 x1 y1
        lassign [dict get $result boxes metal1] m0 m1 m2 m3
        lassign [dict get $drawn anode_bus] a0 - a2 -
        lassign [dict get $drawn cathode_bus] c0 - c2 -
        set anode_side [expr {$toward eq "right" ? [same_length $a0 $x0] : [same_length $a2 $x1]}]
        set cathode_side [expr {$toward eq "right" ? [same_length $c2 $x1] : [same_length $c0 $x0]}]
        lappend figures [dict get $result errors] [llength $devices] \
            [llength [lsort -unique [lmap device $devices {lindex $device 1}]]] \
            [llength [lsort -unique [lmap device $devices {lindex $device 2}]]] \
            [same_length [expr {$x1 - $x0}] [expr {$u3 - $u1}]] [same_length [expr {$y1 - $y0}] [expr {$u2 - $u0}]] \
            [same_length $m0 $x0] [same_length $m2 $x1] [same_length $m1 $y0] [same_length $m3 $y1] \
            $anode_side $cathode_side
    }
    set figures
} -result {0 4 1 1 1 1 1 1 1 1 1 1 0 4 1 1 1 1 1 1 1 1 1 1}

cleanupTests
