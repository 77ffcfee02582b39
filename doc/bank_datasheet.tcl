# Bank datasheet writer

namespace eval datasheet {
    variable corners {tt ss ff}
    variable units {switch_unit_1 switch_unit_2 switch_unit_3 switch_unit_4}
    variable number {[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?}
}

proc datasheet::refuse {message} {
    return -code error -errorcode {DATASHEET REFUSED} "datasheet: $message"
}

# Returns the text of one post log of the signoff run
proc datasheet::post_log {folder bench corner} {
    set path [file join $folder spec $bench $corner post.log]
    if {![file isfile $path]} { refuse "no post log $path" }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Returns the one value that a pattern with one number group finds, refusing none or several
proc datasheet::one {text pattern what} {
    set found [regexp -all -inline -line -- $pattern $text]
    if {[llength $found] != 2} {
        refuse "[expr {[llength $found] / 2}] values of $what where one is needed"
    }
    return [lindex $found 1]
}

# Reads every switch unit's and the varactor's figures at each corner
proc datasheet::read_run {folder} {
    variable corners
    variable units
    variable number
    set figures [dict create]
    foreach corner $corners {
        set text [post_log $folder switch_ac $corner]
        foreach unit $units {
            foreach name {q_on c_on_ff c_off_ff c_off_wiring_ff ratio} {
                dict set figures $unit $corner $name [one $text "^$name = ($number) \\($unit\\)\$" "$name of $unit at $corner"]
            }
            dict set figures $unit $corner r_on [one $text "^$unit formula at $corner: R_on ($number) ohm" "R_on of $unit at $corner"]
        }
        set text [post_log $folder varactor_ac $corner]
        foreach name {q_mid cmax_pf cmin_pf ratio} {
            dict set figures varactor_unit $corner $name [one $text "^$name = ($number)\$" "$name of varactor_unit at $corner"]
        }
        dict set figures varactor_unit $corner r_bias [one $text "R_b ($number) ohm" "R_b at $corner"]
    }
    return $figures
}

# Returns one table row of a figure at every corner
proc datasheet::row {figures cell label name pattern} {
    variable corners
    set cells [list $label]
    foreach corner $corners {
        lappend cells [format $pattern [dict get $figures $cell $corner $name]]
    }
    return "   * - [join $cells "\n     - "]"
}

proc datasheet::render {figures} {
    variable units
    set lines [list \
        ".. Written by doc/bank_datasheet.tcl from the post logs of signoff run signoff/bank.toml; do not edit." \
        "" "Bank datasheet" "==============" "" \
        "Every figure below was printed by ``signoff run signoff/bank.toml`` on the extracted cells, in" \
        "the post log of its bench at each corner (``build/signoff/bank/spec/BENCH/CORNER/post.log``)." \
        "The switch units are driven in antiphase at 1172 MHz with the unit switched in and out, and" \
        "R_on comes from a DC run of the switch alone. Every varactor figure is read at vctrl_lo," \
        "vctrl_mid and vctrl_hi on the unit's capacitance-only extraction, which ties each junction's" \
        "anode to vss and so leaves out the comb's anode path of 0.4651 ohm (``tests/anode_path.test``," \
        "anode-unit-budget). Run ``make datasheet`` after the sign-off run to renew this page." ""]
    foreach unit $units {
        lappend lines $unit [string repeat - [string length $unit]] "" \
            ".. list-table:: $unit, switch_ac" "   :header-rows: 1" "" \
            "   * - figure\n     - tt\n     - ss\n     - ff" \
            [row $figures $unit "on-state Q" q_on %.2f] \
            [row $figures $unit "C on (fF)" c_on_ff %.1f] \
            [row $figures $unit "C off (fF)" c_off_ff %.1f] \
            [row $figures $unit "wiring in C off (fF)" c_off_wiring_ff %.1f] \
            [row $figures $unit "Con/Coff" ratio %.3f] \
            [row $figures $unit "R_on (ohm)" r_on %.3f] ""
    }
    lappend lines varactor_unit ------------- "" \
        ".. list-table:: varactor_unit, varactor_ac" "   :header-rows: 1" "" \
        "   * - figure\n     - tt\n     - ss\n     - ff" \
        [row $figures varactor_unit "Q at vctrl_mid" q_mid %.2f] \
        [row $figures varactor_unit "C max (pF)" cmax_pf %.4f] \
        [row $figures varactor_unit "C min (pF)" cmin_pf %.4f] \
        [row $figures varactor_unit "Cmax/Cmin" ratio %.4f] \
        [row $figures varactor_unit "bias resistor (ohm)" r_bias %.1f] ""
    return [join $lines \n]
}

proc datasheet::main {arguments} {
    if {[llength $arguments] != 2} { refuse "usage: tclsh doc/bank_datasheet.tcl RUN_FOLDER OUTPUT" }
    lassign $arguments folder output
    set text [render [read_run $folder]]
    set handle [open $output w]
    puts -nonewline $handle $text
    close $handle
    puts "datasheet: wrote $output"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {datasheet::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
