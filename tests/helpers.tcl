# Test helpers

set ::project [file normalize [file join [file dirname [info script]] ..]]
set ::scratch [file join $::project build test]
file mkdir $::scratch

# Runs a Magic script text in batch mode and returns everything it printed
proc magic_run {text} {
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set path [file join $::scratch magic_[pid]_[clock clicks].tcl]
    set handle [open $path w]
    puts $handle $text
    puts $handle "quit -noprompt"
    close $handle
    set status [catch {exec magic -dnull -noconsole -rcfile $rc $path </dev/null 2>@1} output]
    file delete $path
    return $output
}

# Runs the layout check as CI does; returns {exit-code output}
proc layout_check {args} {
    set status [catch {exec tclsh [file join $::project checks layout_check.tcl] {*}$args 2>@1} output]
    return [list $status $output]
}

# Runs a command; returns {exit-code output}, with -1 for a command that
# could not run
proc command_status {args} {
    set status 0
    if {[catch {exec {*}$args 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind - code
        set status [expr {$kind eq "CHILDSTATUS" ? $code : -1}]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

# Reads "name = value" figures from check output
proc figure {output name} {
    if {[regexp -line "^$name = (\\S+)\$" $output - value]} { return $value }
    return "none"
}

# The tank's admittance across outp and outn at 1.1 GHz at the operating
# point, tt, sub-band 4 at mid-control, run in a folder of work; returns
# {C_pF R_parallel_ohm}. It needs sizing's corner_header and spice_run.
proc tank_admittance {work name netlist} {
    set folder [file join $work $name]
    file mkdir $folder
    set locked [sizing::locked_corner [file join $::project signoff vco.limits.toml] tt]
    set params [lmap {key value} [dict get $locked params] { string cat ".param " $key = [format %.10g $value] }]
    set handle [open [file join $::project signoff vco.toml]]
    regexp -line {^options = "([^"]*)"$} [read $handle] - options
    close $handle
    set deck [list "* tank admittance on $name" [string trimright [sizing::corner_header tt] \n] {*}$params \
        ".include [file join $::project build models coil.spice]" ".include $netlist" \
        "Xdut vdd 0 outp outn vc vdd vdd vdd vdd ibias vco_core" \
        "Vdd vdd 0 {vdd}" "Iref vdd ibias {iref}" "Vc vc 0 {vctrl_mid}" \
        "Clp outp 0 {cload}" "Cln outn 0 {cload}" "Iac outn outp DC 0 AC 1" \
        ".options $options" ".control" "set num_threads=1" "ac lin 1 1.1g 1.1g" \
        "let y = 1 / (v(outp) - v(outn))" "let c_pf = imag(y) / (2 * pi * 1.1e9) * 1e12" \
        "let r_ohm = 1 / real(y)" "print c_pf r_ohm" ".endc" ".end"]
    set values [sizing::spice_values [sizing::spice_run [join $deck \n]]]
    foreach key {c_pf r_ohm} {
        if {![dict exists $values $key]} {
            error "tank admittance on $name printed no $key"
        }
    }
    puts [format "tank across outp and outn on %s: %.4f pF, %.1f ohm in parallel (coil left out)" $name \
        [dict get $values c_pf] [dict get $values r_ohm]]
    return [list [dict get $values c_pf] [dict get $values r_ohm]]
}

# Runs signoff's benches at one corner on a netlist of the core, from the
# project's root or from a copy's, and returns what it printed. signoff sim
# exits with 1 when a row is not met; any other failure is an error.
proc core_sim {netlist benches corner out {root ""}} {
    if {$root eq ""} {
        set root $::project
    }
    set here [pwd]
    cd $root
    try {
        lassign [command_status signoff sim [file join $root signoff vco.toml] {*}$benches --corner $corner \
            -D netlist=$netlist --out $out] status output
    } finally {
        cd $here
    }
    if {$status ni {0 1}} {
        error "signoff sim of $benches at $corner on $netlist exited with $status: $output"
    }
    return $output
}

# Returns signoff's verdict on each named row, as it printed it, and prints
# each row with its figures
proc row_verdicts {output rows corner label} {
    set verdicts {}
    foreach row $rows {
        if {![regexp -line "^row $row, (\[a-z \]+)\[:,\](.*)\$" $output - verdict rest]} {
            error "signoff sim printed no row $row: $output"
        }
        puts "row $row at $corner on $label: $verdict$rest"
        lappend verdicts $verdict
    }
    return $verdicts
}
