# Coil model writer tests

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

set model_dir [file join $::scratch coil_model]
file delete -force $model_dir
file mkdir $model_dir

# Writes one model into the scratch folder, with PDK_ROOT set to root when
# given; returns {exit-code output path}
proc model_write {tag root args} {
    set path [file join $::model_dir $tag.spice]
    set command [list tclsh [file join $::project models coil_model.tcl] {*}$args -output $path]
    if {$root ne ""} { set command [list env PDK_ROOT=$root {*}$command] }
    set status [catch {exec {*}$command 2>@1} output]
    regsub {\nchild process exited abnormally$} $output "" output
    return [list $status $output $path]
}

# Refused: exit 1, one coil_model line naming the fault, and no model written
proc model_refusal {tag pattern args} {
    lassign [model_write $tag "" {*}$args] status output path
    return [list $status [regexp -- $pattern $output] [string match "coil_model: *" $output] \
        [expr {[string first "\n" $output] < 0}] [file exists $path]]
}

set model_small {-style symmetric -turns 2 -radius 100 -width 10 -spacing 2}

puts "coil model: a 2-turn coil without a shunt against a hand count"

test coil-model-hand-count {R_dc of a 2-turn coil 200 um across lies within 0.1 % of the hand count} -body {
    # Take rings at 100 - 5 = 95 and 83 um, with corners at 39.35 and 34.37 um along each flat
    # Outer turn on metal5: bottom 2 (39.35 - 12), sides 2 (2 39.35), top (39.35 - 6) + (39.35 - 13.905),
    # four diagonals 4 (95 - 39.35) sqrt(2)
    set outer [expr {2 * (39.35 - 12) + 2 * 2 * 39.35 + (39.35 - 6) + (39.35 - 13.905) + 4 * (95 - 39.35) * sqrt(2)}]
    # Inner turn on metal5: top (34.37 - 6) + (34.37 - 13.905), sides and bottom 3 (2 34.37),
    # four diagonals 4 (83 - 34.37) sqrt(2), and the crossing over it, 12 sqrt(2)
    set inner [expr {(34.37 - 6) + (34.37 - 13.905) + 3 * 2 * 34.37 + 4 * (83 - 34.37) * sqrt(2) + 12 * sqrt(2)}]
    # Crossunder on metal4: 2 (13.905 - 6) + 12 sqrt(2)
    set under [expr {2 * (13.905 - 6) + 12 * sqrt(2)}]
    # Each landing is 10 - 2 0.12 = 9.76 um square and holds floor((9.76 - 0.38 + 0.8) / 1.6) = 6 cuts a side
    set hand [expr {($outer + $inner) / 10 * 0.029 + $under / 10 * 0.047 + 2 * 0.38 / 36}]
    lassign [model_write hand "" {*}$model_small -shunt 0] status output
    puts [format "coil model: R_dc %s ohm written, %.4f ohm by hand from %.3f um of metal5 and %.3f um of metal4" \
        [figure $output r_dc_ohm] $hand [expr {$outer + $inner}] $under]
    list $status [expr {abs([figure $output r_dc_ohm] / $hand - 1) < 1e-3}] [figure $output via4_cuts]
} -result {0 1 72}

test coil-model-shunt-count {R_dc of the same coil with a shunt lies within 3 % above the count of met5 and met4 in parallel} -body {
    # Take the crossing window, x within 8.905 um of the axis, as met5 alone: 2 (8.905 - 6) + 12 sqrt(2) of it
    set alone [expr {2 * (8.905 - 6) + 12 * sqrt(2)}]
    set metal5 1132.8173
    set under [expr {2 * (13.905 - 6) + 12 * sqrt(2)}]
    set parallel [expr {1.0 / (1.0 / 0.029 + 1.0 / 0.047)}]
    set hand [expr {($metal5 - $alone) / 10 * $parallel + $alone / 10 * 0.029 + $under / 10 * 0.047}]
    lassign [model_write shunt "" {*}$model_small -shunt 1] status output
    set ratio [expr {[figure $output r_dc_ohm] / $hand}]
    puts [format "coil model: R_dc %s ohm written with the shunt, %.4f ohm by hand in parallel (%+.2f %%)" \
        [figure $output r_dc_ohm] $hand [expr {100 * ($ratio - 1)}]]
    list $status [expr {$ratio >= 1 && $ratio < 1.03}]
} -result {0 1}

puts "coil model: plain spiral and topology"

test coil-model-plain-half-turn {a plain coil of 3.5 turns is written with L and R_dc} -body {
    lassign [model_write plain "" -style plain -turns 3.5 -radius 150 -width 15 -spacing 2 -shunt 0] status output path
    puts "coil model: plain 3.5 turns, L [figure $output l_nh] nH, R_dc [figure $output r_dc_ohm] ohm"
    list $status [string is double -strict [figure $output l_nh]] [expr {[figure $output r_dc_ohm] > 0}] [file exists $path]
} -result {0 1 1 1}

test coil-model-topology {a named model keeps the ports and elements that the benches use} -body {
    lassign [model_write named "" {*}$model_small -shunt 1 -name tank_coil] status output path
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set found [list $status]
    foreach pattern {{^\.subckt tank_coil_branch p1 p2$} {^rdc p1 n1 } {^lmain n1 n2 } {^rladder n2 p2 } {^lladder n2 p2 }
                     {^\.subckt tank_coil p1 p2$} {^xbranch p1 p2 tank_coil_branch$} {^cport1 p1 0 } {^cport2 p2 0 }
                     {^cwinding p1 p2 }} {
        lappend found [regexp -line -- $pattern $text]
    }
    set found
} -result {0 1 1 1 1 1 1 1 1 1 1}

puts "coil model: refusals"

foreach {name pattern arguments} {
    style {numtank: unknown spiral style 'round'} {-style round -turns 2 -radius 100 -width 10 -spacing 2 -shunt 0}
    half-turn {numtank: spiral of 2.5 turns cannot be symmetric} {-style symmetric -turns 2.5 -radius 100 -width 10 -spacing 2 -shunt 0}
    missing {no -radius given} {-style symmetric -turns 2 -width 10 -spacing 2 -shunt 0}
    text {numtank: spiral width 'wide' is not a number} {-style symmetric -turns 2 -radius 100 -width wide -spacing 2 -shunt 0}
    small {numtank: spiral radius 40 um is too small} {-style symmetric -turns 2 -radius 40 -width 10 -spacing 2 -shunt 0}
    shunt {-shunt '2' must be 0 or 1} {-style symmetric -turns 2 -radius 100 -width 10 -spacing 2 -shunt 2}
    unknown {unknown option '-outer'} {-style symmetric -turns 2 -outer 200 -width 10 -spacing 2 -shunt 0}
    unpaired {options come in pairs} {-style symmetric -turns 2 -radius 100 -width 10 -spacing 2 -shunt}
    name {subcircuit name '2coil' is not a plain name} {-style symmetric -turns 2 -radius 100 -width 10 -spacing 2 -shunt 0 -name 2coil}
} {
    test coil-model-refuse-$name "the writer refuses with one coil_model line: $pattern" -body {
        model_refusal refuse_$name $pattern {*}$arguments
    } -result {1 1 1 1 0}
}

puts "coil model: missing and garbled kit"

test coil-model-no-kit {a kit root without Magic's tech file fails with one line} -body {
    lassign [model_write no_kit [file join $model_dir absent] {*}$model_small -shunt 0] status output path
    list $status [regexp {^coil_model: sizing: cannot read \S+sky130A.tech$} $output] [file exists $path]
} -result {1 1 0}

test coil-model-garbled-kit {a tech file cut short fails with one line naming the missing value} -body {
    lassign [model_write garbled [file join $::project tests cases coil_garbled] {*}$model_small -shunt 0] status output path
    list $status [regexp {^coil_model: sizing: no sheet_met4 found in \S+sky130A.tech$} $output] [file exists $path]
} -result {1 1 0}

test coil-model-unwritable {an output path under a file fails with one line} -body {
    set blocker [file join $model_dir blocker]
    set handle [open $blocker w]
    close $handle
    set status [catch {exec tclsh [file join $::project models coil_model.tcl] {*}$model_small -shunt 0 \
        -output [file join $blocker coil.spice] 2>@1} output]
    regsub {\nchild process exited abnormally$} $output "" output
    list $status [regexp {^coil_model: cannot write } $output] [expr {[string first "\n" $output] < 0}]
} -result {1 1 1}

cleanupTests
