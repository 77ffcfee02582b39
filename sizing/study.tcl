# Core sizing study

set root [file normalize [file join [file dirname [info script]] ..]]
foreach part {corner_header frequency} {
    source [file join $root sizing $part.tcl]
}
source [file join $root benches tuning.tcl]

proc refuse {message} {
    puts stderr "study: $message"
    exit 1
}

# Read the options
set options [dict create -core cells/vco_core.spice -coil {-turns 3 -outer 410 -width 25 -spacing 2 -shunt 1} \
    -map {} -extra {} -corners {tt ss ff} -jobs 2 -out build/study/base -stop 120 \
    -options {}]
if {[llength $argv] % 2} { refuse "options come in pairs: [join [dict keys $options] {, }]" }
foreach {key value} $argv {
    if {![dict exists $options $key]} { refuse "unknown option '$key' (known: [join [dict keys $options] {, }])" }
    dict set options $key $value
}
dict with options {}
if {![string is integer -strict ${-jobs}] || ${-jobs} < 1} { refuse "-jobs '${-jobs}' is not a count" }
if {![string is double -strict ${-stop}] || ${-stop} < 60} { refuse "-stop '${-stop}' ns leaves no settled window" }
if {[llength ${-map}] % 2} { refuse "-map takes pairs of from and to" }
set out [file normalize [file join $root ${-out}]]
file delete -force $out
file mkdir $out

# Write the coil model
if {[catch {exec tclsh [file join $root models coil_model.tcl] {*}${-coil} -output [file join $out coil.spice]} message]} {
    refuse "coil model: $message"
}

# Apply the lever's substitutions to a copy of the core
set core_path [file join $root ${-core}]
if {![file isfile $core_path]} { refuse "no core schematic ${-core}" }
set handle [open $core_path r]
set core [read $handle]
close $handle
foreach {from to} ${-map} {
    if {[string first $from $core] < 0} { refuse "-map text '$from' is not in ${-core}" }
    set core [string map [list $from $to] $core]
}
set core [regsub -all -line {^\.include\s+(\S+)} $core ".include [file dirname $core_path]/\\1"]
if {${-extra} ne ""} {
    set extra_path [file join $root ${-extra}]
    if {![file isfile $extra_path]} { refuse "no extra netlist ${-extra}" }
    append core "\n.include $extra_path\n"
}
set handle [open [file join $out core.spice] w]
puts $handle $core
close $handle

# Write one deck a corner, sub-band and control point
set points {lo mm mp hi}
set runs {}
foreach corner ${-corners} {
    if {[catch {sizing::corner_header $corner} header]} { refuse $header }
    set vdd [sizing::corner_value $corner vdd]
    set mid [expr {$vdd / 2.0}]
    set controls [dict create lo 0.3 mm [expr {$mid - 0.1}] mp [expr {$mid + 0.1}] hi [expr {$vdd - 0.3}]]
    for {set band 0} {$band <= 4} {incr band} {
        set bits {}
        for {set k 3} {$k >= 0} {incr k -1} { lappend bits [expr {$k < $band ? "on" : "0"}] }
        foreach point $points {
            set name ${corner}_${band}_$point
            file mkdir [file join $out $name]
            set deck [join [list "* study $name" $header \
                ".include [file join $out coil.spice]" ".include [file join $out core.spice]" \
                ".param ramp=10n iref=50u cload=50f kick=1e-16" \
                "Xdut vdd 0 outp outn vc [join $bits] ibias vco_core" "Xcoil outp outn coil" \
                "Vdd vdd 0 PWL(0 0 {ramp} {vdd})" "Iref vdd ibias PWL(0 0 {ramp} {iref})" \
                "Von on 0 PWL(0 0 {ramp} {vdd})" "Vc vc 0 [dict get $controls $point]" \
                "Clp outp 0 {cload}" "Cln outn 0 {cload}" \
                "Ik outp outn PULSE(0 {kick / 100p} {ramp} 1p 1p 100p 1)" \
                [expr {${-options} eq "" ? "" : ".options ${-options}"}] \
                .control "set num_threads=1" "tran 20p ${-stop}n" "let vd = v(outp) - v(outn)" \
                "wrdata wave.txt vd" "meas tran idd avg i(vdd) from=[expr {${-stop} - 20}]n to=${-stop}n" \
                .endc .end] \n]
            set handle [open [file join $out $name run.sp] w]
            puts $handle $deck
            close $handle
            lappend runs [list $corner $band $point [dict get $controls $point] $name]
        }
    }
}

# Run them side by side, one ngspice thread each
puts "study: [llength $runs] runs in $out, ${-jobs} at a time"
set names [lmap run $runs { lindex $run 4 }]
set start [clock milliseconds]
catch {exec sh -c "printf '%s\\n' \"\$@\" | xargs -P ${-jobs} -I @ sh -c 'cd $out/@ && ngspice -b run.sp > run.log 2>&1'" sh {*}$names}
puts "study: ran in [expr {([clock milliseconds] - $start) / 1000}] s wall time"

# Format a figure, or a dash for one that was not measured
proc shown {value pattern} {
    if {$value eq ""} { return - }
    return [format $pattern $value]
}

# The least or greatest of the measured values, with a count of the missing ones
proc extreme {which values pattern} {
    set known [lsearch -all -inline -not -exact $values {}]
    set missing [expr {[llength $values] - [llength $known]}]
    if {[llength $known] == 0} { return "- (none measured)" }
    set text [format $pattern [tcl::mathfunc::$which {*}$known]]
    if {$missing} { append text " ($missing not measured)" }
    return $text
}

# Measure every run
set failed 0
set table [dict create]
foreach run $runs {
    lassign $run corner band point control name
    set folder [file join $out $name]
    set handle [open [file join $folder run.log] r]
    set log [read $handle]
    close $handle
    set wave [file join $folder wave.txt]
    set row [dict create f {} amplitude {} settle {} idd {}]
    if {[regexp {Timestep too small|simulation\(s\) aborted|\nError} $log]} {
        puts "study: $name failed in ngspice"
        incr failed
    } elseif {[catch {
        dict set row f [expr {[sizing::crossing_frequency_file $wave [expr {(${-stop} - 30) * 1e-9}]] / 1e6}]
        set envelope [envelope::measure_file $wave]
        dict set row amplitude [dict get $envelope amplitude_v]
        dict set row settle [dict get $envelope settle_ns]
        if {![regexp {idd\s*=\s*(\S+)} $log - idd]} { error "no supply current in the log" }
        dict set row idd [expr {-1000 * $idd}]
    } message]} {
        puts "study: $name: $message"
        incr failed
    }
    dict set table $corner $band $point $row
    puts [format "%-3s sub-band %d %-2s vctrl %4.2f V: f %s MHz, amplitude %s V, settle %s ns, idd %s mA" \
        $corner $band $point $control [shown [dict get $row f] %7.1f] [shown [dict get $row amplitude] %5.3f] \
        [shown [dict get $row settle] %5.1f] [shown [dict get $row idd] %5.3f]]
}

# Sum up each corner with the band bench's own figures
proc frequency {corner band point} {
    return [dict get $::table $corner $band $point f]
}
foreach corner ${-corners} {
    set bands [dict create]
    set missing 0
    for {set band 0} {$band <= 4} {incr band} {
        foreach end {lo hi} {
            set f [frequency $corner $band $end]
            if {$f eq ""} { incr missing; continue }
            dict set bands $band $end [expr {$f * 1e6}]
        }
    }
    if {$missing} {
        puts "$corner: no band figures, $missing of the ten band edges not measured"
    } elseif {[catch {tuning::band_figures $bands} figures]} {
        puts "$corner: no band figures, $figures"
    } else {
        puts [format "%s: band %.1f to %.1f MHz, range %.1f %%, least overlap %.1f MHz, least step %.1f MHz" \
            $corner [dict get $figures fmin_mhz] [dict get $figures fmax_mhz] [dict get $figures range_pct] \
            [dict get $figures least_overlap_mhz] [dict get $figures least_step_mhz]]
    }

    set slopes {}
    for {set band 0} {$band <= 4} {incr band} {
        set below [frequency $corner $band mm]
        set above [frequency $corner $band mp]
        if {$below eq "" || $above eq ""} {
            lappend slopes -
        } else {
            lappend slopes [format %.1f [tuning::kvco [expr {$below * 1e6}] [expr {$above * 1e6}] 0.2]]
        }
    }
    set amplitudes {}
    set settles {}
    set currents {}
    foreach band {0 4} {
        foreach point $points {
            lappend amplitudes [dict get $table $corner $band $point amplitude]
            lappend settles [dict get $table $corner $band $point settle]
        }
    }
    dict for {band row} [dict get $table $corner] {
        dict for {point values} $row { lappend currents [dict get $values idd] }
    }
    puts [format "%s: kvco %s MHz/V (sub-bands 0 to 4), sub-band 4 at vctrl_lo %s V and %s ns" \
        $corner [join $slopes {, }] [shown [dict get $table $corner 4 lo amplitude] %.3f] \
        [shown [dict get $table $corner 4 lo settle] %.1f]]
    puts [format "%s: least amplitude %s V, longest settling %s ns (sub-bands 0 and 4), most current %s mA" \
        $corner [extreme min $amplitudes %.3f] [extreme max $settles %.1f] [extreme max $currents %.3f]]
}
if {$failed} {
    refuse "$failed of [llength $runs] runs gave no figures"
}
