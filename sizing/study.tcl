# Core sizing study

set root [file normalize [file join [file dirname [info script]] ..]]
foreach part {corner_header frequency study_procedures} {
    source [file join $root sizing $part.tcl]
}
source [file join $root benches tuning.tcl]

proc refuse {message} {
    puts stderr "study: $message"
    exit 1
}

# Read the options
set options [dict create -core cells/vco_core.spice -coil {-style symmetric -turns 3 -radius 205 -width 25 -spacing 2 -shunt 1} \
    -map {} -extra {} -corners {tt ss ff} -jobs 2 -out build/study/base -options {} -timeout 1800]
if {[llength $argv] % 2} { refuse "options come in pairs: [join [dict keys $options] {, }]" }
foreach {key value} $argv {
    if {![dict exists $options $key]} { refuse "unknown option '$key' (known: [join [dict keys $options] {, }])" }
    dict set options $key $value
}
dict with options {}
if {![string is integer -strict ${-jobs}] || ${-jobs} < 1} { refuse "-jobs '${-jobs}' is not a count" }
if {![string is integer -strict ${-timeout}] || ${-timeout} < 1} { refuse "-timeout '${-timeout}' is not a count of seconds" }
foreach tool {ngspice timeout} {
    if {[auto_execok $tool] eq ""} { refuse "no $tool on the path" }
}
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

# Read the bench, the locked corners and the Kvco step
if {[catch {
    set bench [sizing::bench_netlist [file join $root benches startup.sp]]
    set step [sizing::kvco_step [file join $root benches kvco.sp]]
    set locked [dict create]
    foreach corner ${-corners} {
        dict set locked $corner [sizing::locked_corner [file join $root signoff vco.limits.toml] $corner]
    }
} message]} {
    refuse $message
}

# Write one deck a corner, sub-band and control point
set points {lo mm mp hi}
set runs {}
set includes [list [file join $out coil.spice] [file join $out core.spice]]
foreach corner ${-corners} {
    set params [dict get $locked $corner params]
    set mid [dict get $params vctrl_mid]
    set controls [dict create lo [dict get $params vctrl_lo] mm [expr {$mid - $step}] mp [expr {$mid + $step}] \
        hi [dict get $params vctrl_hi]]
    puts [format "study: %s takes the bench conditions of locked corner %s, vctrl %s V" $corner \
        [dict get $locked $corner source] [join [lmap point $points { format %.3f [dict get $controls $point] }] {, }]]
    for {set band 0} {$band <= 4} {incr band} {
        foreach point $points {
            set name ${corner}_${band}_$point
            set vctrl [format %.10g [dict get $controls $point]]
            if {[catch {sizing::study_deck $bench [dict get $locked $corner] $band $vctrl $includes ${-options}} deck]} {
                refuse $deck
            }
            file mkdir [file join $out $name]
            set handle [open [file join $out $name run.sp] w]
            puts -nonewline $handle $deck
            close $handle
            lappend runs [list $corner $band $point $vctrl $name]
        }
    }
}

# Start one run in its folder, one ngspice thread each
proc launch {} {
    global queue running out
    if {[llength $queue] == 0} { return }
    set name [lindex $queue 0]
    set queue [lrange $queue 1 end]
    set script {cd "$1" && exec timeout "$2" ngspice -b run.sp > run.log 2>&1}
    set channel [open |[list sh -c $script sh [file join $out $name] $::time_limit] r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list finish $channel $name]
    incr running
}

# Record a finished run's exit status and start the next
proc finish {channel name} {
    global running exits
    read $channel
    if {![eof $channel]} { return }
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS { set status [lindex $code 2] }
            CHILDKILLED { set status "killed by [lindex $code 2]" }
            default { set status "unknown ($message)" }
        }
        if {$status eq "124"} { set status "124, over ${::time_limit} s" }
    }
    dict set exits $name $status
    incr running -1
    puts "study: $name done ([dict size $exits] of $::total)"
    launch
}

# Run them side by side
set time_limit ${-timeout}
set queue [lmap run $runs { lindex $run 4 }]
set total [llength $queue]
set running 0
set exits [dict create]
puts "study: $total runs in $out, ${-jobs} at a time"
set start [clock milliseconds]
for {set count 0} {$count < ${-jobs}} {incr count} { launch }
while {$running > 0} { vwait running }
puts "study: ran in [expr {([clock milliseconds] - $start) / 1000}] s wall time"

# Format a figure, or a dash for one that was not measured
proc shown {value pattern} {
    if {$value eq ""} { return - }
    return [format $pattern $value]
}

# Pick the least or greatest, or say how many are missing
proc picked {which values pattern} {
    if {[catch {sizing::extreme $which $values} value]} {
        return "- ([string range $value 8 end])"
    }
    return [format $pattern $value]
}

# Measure every run
set failed {}
set table [dict create]
foreach run $runs {
    lassign $run corner band point vctrl name
    set folder [file join $out $name]
    set row [dict create f {} amplitude {} settle {} idd {} vctrl {} state {}]
    set reason [sizing::run_failure $folder [dict get $exits $name]]
    if {$reason eq "" && [catch {
        set handle [open [file join $folder run.log] r]
        set log [read $handle]
        close $handle
        foreach {key pattern} {idd {\midd\s*=\s*(\S+)} vctrl_used {\mvctrl_used\s*=\s*(\S+)}} {
            if {![regexp $pattern $log - value] || ![string is double -strict $value]} { error "no $key in the log" }
            set $key $value
        }
        if {abs($vctrl - $vctrl_used) > 1e-6} { error "vctrl ran at $vctrl_used V instead of $vctrl V" }
        dict set row vctrl $vctrl_used
        dict set row idd [expr {-1000 * $idd}]
        set wave [file join $folder wave.txt]
        dict set row f [expr {[sizing::crossing_frequency_file $wave [expr {[dict get $bench stop] - 30e-9}]] / 1e6}]
        set envelope [envelope::measure_file $wave]
        dict set row amplitude [dict get $envelope amplitude_v]
        dict set row settle [dict get $envelope settle_ns]
        if {[dict exists $envelope state]} { dict set row state [dict get $envelope state] }
    } message]} {
        set reason $message
    }
    if {$reason ne ""} { lappend failed "$name: $reason" }
    dict set table $corner $band $point $row
    set state [dict get $row state]
    puts [format "%-7s sub-band %d %-2s vctrl %5.3f V: f %s MHz, amplitude %s V, settle %s ns%s, idd %s mA%s" \
        $corner $band $point $vctrl [shown [dict get $row f] %7.1f] [shown [dict get $row amplitude] %5.3f] \
        [shown [dict get $row settle] %5.1f] [expr {$state in {settled {}} ? "" : " ($state)"}] \
        [shown [dict get $row idd] %5.3f] [expr {$reason eq "" ? "" : ", failed: $reason"}]]
}

# Sum up each corner with the band bench's own figures
proc figure {corner band point key} {
    return [dict get $::table $corner $band $point $key]
}
foreach corner ${-corners} {
    set bands [dict create]
    set missing 0
    for {set band 0} {$band <= 4} {incr band} {
        foreach end {lo hi} {
            set f [figure $corner $band $end f]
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

    # Take Kvco over the control voltages that the runs used
    set slopes {}
    for {set band 0} {$band <= 4} {incr band} {
        if {[catch {sizing::study_kvco [figure $corner $band mm f] [figure $corner $band mm vctrl] \
                [figure $corner $band mp f] [figure $corner $band mp vctrl]} slope]} {
            lappend slopes -
        } else {
            lappend slopes [format %.1f $slope]
        }
    }

    set amplitudes {}
    set settles {}
    set currents {}
    set unsettled 0
    foreach band {0 4} {
        foreach point $points {
            lappend amplitudes [figure $corner $band $point amplitude]
            lappend settles [figure $corner $band $point settle]
            if {[figure $corner $band $point state] ni {settled {}}} { incr unsettled }
        }
    }
    dict for {band row} [dict get $table $corner] {
        dict for {point values} $row { lappend currents [dict get $values idd] }
    }
    puts [format "%s: kvco %s MHz/V (sub-bands 0 to 4), sub-band 4 at vctrl_lo %s V and %s ns" \
        $corner [join $slopes {, }] [shown [figure $corner 4 lo amplitude] %.3f] [shown [figure $corner 4 lo settle] %.1f]]
    puts [format "%s: least amplitude %s V, longest settling %s ns, %d of %d runs not settled (sub-bands 0 and 4), most current %s mA" \
        $corner [picked min $amplitudes %.3f] [picked max $settles %.1f] $unsettled [llength $settles] [picked max $currents %.3f]]
}

# Fail after the table when any run gave no figures
if {[llength $failed]} {
    foreach line $failed { puts "study: failed $line" }
    refuse "[llength $failed] of [llength $runs] runs gave no figures"
}
puts "study: all [llength $runs] runs gave figures"
