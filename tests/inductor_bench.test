# Inductor bench tests

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] helpers.tcl]
source [file join $::project tests cases inductor_gds.tcl]
source [file join $::project checks spiral_segments.tcl]
source [file join $::project checks inductor_bench.tcl]

set ::cases [file join $::scratch bench_[pid]]
file mkdir $::cases
set ::stub [file join $::project tests cases inductor_stub.tcl]
set ::geometry [file join $::project tests cases inductor_geometry.tcl]
set ::mu0 [expr {4e-7 * acos(-1)}]

# Writes a text file in the case folder and returns its path
proc case_file {name text} {
    set path [file join $::cases $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Runs the partial-inductance sum on segment lines; returns {exit-code output}
proc greenhouse {name lines} {
    set path [case_file $name.segments [join $lines \n]\n]
    set status [catch {exec python3 [file join $::project crosscheck coil_filaments.py] greenhouse $path 2>@1} output]
    return [list $status $output]
}

# Runs the bench; returns {exit-code output}
proc bench {args} {
    set status [catch {exec tclsh [file join $::project checks inductor_bench.tcl] {*}$args 2>@1} output]
    return [list $status $output]
}

# Runs the bench on stand-in tools that print the given values, with a GDS
# file for each listed cell except those in missing
proc stub_bench {values cells {missing {}} {table ""}} {
    set folder [file join $::cases gds]
    file delete -force $folder
    file mkdir $folder
    foreach cell $cells {
        if {$cell ni $missing} { case_file [file join gds $cell.gds] "" }
    }
    set path [case_file values.tcl $values]
    return [bench -geometry [expr {$table eq "" ? $::geometry : $table}] -dir $folder -work [file join $::cases work] \
        -model [list tclsh $::stub model $path] -segments [list tclsh $::stub segments $path] \
        -greenhouse [list tclsh $::stub greenhouse $path] -resistance [list tclsh $::stub resistance $path] {*}$cells]
}

# Every value printed under a name, in order
proc figures {output name} {
    return [lmap {- value} [regexp -all -inline -line "^$name = (\\S+)\$" $output] {set value}]
}

# Neumann's integral for parallel filaments along a1 to a2 and b1 to b2 at a
# distance d, over mu0 / 4 pi, in um
proc filament {a1 a2 b1 b2 d} {
    set f {{u d} {expr {$u * log($u / double($d) + sqrt($u * $u / double($d * $d) + 1)) - sqrt($u * $u + $d * $d)}}}
    return [expr {[apply $f [expr {$b2 - $a1}] $d] - [apply $f [expr {$b1 - $a1}] $d] \
        - [apply $f [expr {$b2 - $a2}] $d] + [apply $f [expr {$b1 - $a2}] $d]}]
}

# The partial-inductance sum

test greenhouse-straight {one straight metal5 wire sums to Greenhouse's self inductance of a rectangular bar} -body {
    lassign [greenhouse straight {{metal5 0 0 1000 0 10}}] status output
    # Work by hand with l 1000 um, w 10 um and t 1.26 um, Magic's height of allm5
    # L = mu0 / 2 pi * l * (ln(2 l / (w + t)) + 0.50049 + (w + t) / (3 l))
    set l 1000e-6
    set side [expr {(10 + 1.26) * 1e-6}]
    set hand [expr {$::mu0 / (2 * acos(-1)) * $l * (log(2 * $l / $side) + 0.50049 + $side / (3 * $l)) * 1e9}]
    puts [format "greenhouse: straight wire %s nH against %.6f by hand" [figure $output l_nh] $hand]
    list $status [expr {abs([figure $output l_nh] / $hand - 1) < 1e-4}] [figure $output l_mutual_nh]
} -result {0 1 0.000000}

test greenhouse-parallel {two parallel wires with their currents along each other add twice the mutual inductance of two filaments} -body {
    lassign [greenhouse parallel {{metal5 0 0 1000 0 2} {metal5 0 100 1000 100 2}}] status output
    # Work by hand with l 1000 um at d 100 um
    # M = mu0 / 2 pi * l * (ln(l / d + sqrt(1 + l^2 / d^2)) - sqrt(1 + d^2 / l^2) + d / l)
    set l 1000e-6
    set d 100e-6
    set mutual [expr {$::mu0 / (2 * acos(-1)) * $l * (log($l / $d + sqrt(1 + $l * $l / ($d * $d))) - sqrt(1 + $d * $d / ($l * $l)) + $d / $l) * 1e9}]
    set side [expr {(2 + 1.26) * 1e-6}]
    set own [expr {$::mu0 / (2 * acos(-1)) * $l * (log(2 * $l / $side) + 0.50049 + $side / (3 * $l)) * 1e9}]
    puts [format "greenhouse: parallel wires, mutual part %s nH against %.6f by hand" [figure $output l_mutual_nh] [expr {2 * $mutual}]]
    list $status [expr {abs([figure $output l_mutual_nh] / (2 * $mutual) - 1) < 1e-3}] \
        [expr {abs([figure $output l_nh] / (2 * $own + 2 * $mutual) - 1) < 1e-4}]
} -result {0 1 1}

test greenhouse-opposed {two parallel wires with opposed currents take the mutual inductance off twice} -body {
    lassign [greenhouse opposed {{metal5 0 0 1000 0 2} {metal5 1000 100 0 100 2}}] status output
    set l 1000e-6
    set d 100e-6
    set mutual [expr {$::mu0 / (2 * acos(-1)) * $l * (log($l / $d + sqrt(1 + $l * $l / ($d * $d))) - sqrt(1 + $d * $d / ($l * $l)) + $d / $l) * 1e9}]
    list $status [expr {abs([figure $output l_mutual_nh] / (-2 * $mutual) - 1) < 1e-3}]
} -result {0 1}

test greenhouse-perpendicular {a wire at right angles to another adds no mutual inductance} -body {
    lassign [greenhouse perpendicular {{metal5 0 0 500 0 10} {metal5 500 0 500 500 10}}] status output
    list $status [figure $output l_mutual_nh]
} -result {0 0.000000}

test greenhouse-diagonal {a 45-degree wire couples through its projection on the other wire, both ways, averaged} -body {
    lassign [greenhouse diagonal {{metal5 0 0 1000 0 2} {metal5 0 300 500 800 2}}] status output
    # The diagonal projects on x from 0 to 500 at 550 um, its middle's height.
    # The wire projects on the diagonal from -300 / sqrt 2 to 700 / sqrt 2 at
    # 800 / sqrt 2, the distance of its middle from the diagonal's line.
    set root [expr {sqrt(2.0)}]
    set first [filament 0 1000 0 500 550]
    set second [filament 0 [expr {1000 / $root}] [expr {-300 / $root}] [expr {700 / $root}] [expr {800 / $root}]]
    set hand [expr {2 * $::mu0 / (4 * acos(-1)) * ($first + $second) / 2 * 1e-6 * 1e9}]
    puts [format "greenhouse: diagonal wire, mutual part %s nH against %.6f by hand" [figure $output l_mutual_nh] $hand]
    list $status [expr {abs([figure $output l_mutual_nh] / $hand - 1) < 1e-3}] [expr {$hand > 0}]
} -result {0 1 1}

test greenhouse-stacked {metal4 along half a metal5 segment splits both, and the overlapping halves share the current} -body {
    lassign [greenhouse stacked {{metal5 0 0 100 0 10} {metal4 50 0 150 0 10}}] status output
    list $status [regexp {2 segments in 4 pieces, 2 of them sharing the current with a stacked metal} $output]
} -result {0 1}

test greenhouse-stacked-opposed {stacked segments with opposed currents are refused} -body {
    lassign [greenhouse stacked_opposed {{metal5 0 0 100 0 10} {metal4 150 0 50 0 10}}] status output
    list $status [regexp {carry opposite currents} $output]
} -result {1 1}

test greenhouse-fields {a line of five fields is refused} -body {
    lassign [greenhouse fields {{metal5 0 0 100 0}}] status output
    list $status [figure $output l_nh] [regexp {line 1 has 5 fields} $output]
} -result {1 none 1}

test greenhouse-metal {an unknown metal is refused} -body {
    lassign [greenhouse metal {{metal3 0 0 100 0 10}}] status output
    list $status [regexp {unknown metal 'metal3'} $output]
} -result {1 1}

test greenhouse-number {a field that is not a number is refused} -body {
    lassign [greenhouse number {{metal5 0 0 100um 0 10}}] status output
    list $status [regexp {not a number} $output]
} -result {1 1}

test greenhouse-angle {a segment at 30 degrees is refused} -body {
    lassign [greenhouse angle {{metal5 0 0 100 57.7 10}}] status output
    list $status [regexp {neither Manhattan nor at 45 degrees} $output]
} -result {1 1}

test greenhouse-zero {a segment without length is refused} -body {
    lassign [greenhouse zero {{metal5 10 10 10 10 10}}] status output
    list $status [regexp {has no length} $output]
} -result {1 1}

test greenhouse-width {a segment of no width is refused} -body {
    lassign [greenhouse width {{metal5 0 0 100 0 0}}] status output
    list $status [regexp {width 0 um is not above zero} $output]
} -result {1 1}

test greenhouse-empty {a list of comments alone is refused} -body {
    lassign [greenhouse empty {{# nothing}}] status output
    list $status [regexp {holds no segment} $output]
} -result {1 1}

test greenhouse-missing {a missing segment list is refused} -body {
    set status [catch {exec python3 [file join $::project crosscheck coil_filaments.py] greenhouse [file join $::cases none.segments] 2>@1} output]
    list $status [regexp {cannot read the segment list} $output]
} -result {1 1}

# The error arithmetic

test error-above {a library value 10 % above the reference is 10 % off} -body {
    format %.6f [bench::error_pct 110 100]
} -result 10.000000

test error-below {the same pair the other way round is 9.09 % off, taken against the new reference} -body {
    format %.6f [bench::error_pct 100 110]
} -result 9.090909

test error-zero {a reference of zero is refused} -body {
    bench::error_pct 1 0
} -returnCodes error -match glob -result {*not above zero*}

# The bench on stand-in tools

test bench-two-cells {two cells print their errors in order, the library above the sum in one and below in the other, and the count once} -body {
    lassign [stub_bench {
        spiral_ref {l_library 4.4 l_sum 4.0 r_library 5.0 r_magic 5.2}
        spiral_vco {l_library 4.0 l_sum 4.4 r_library 2.6 r_magic 2.5}
    } {spiral_ref spiral_vco}] status output
    list $status [figures $output l_error_pct] [figures $output r_error_pct] [figures $output points]
} -result {0 {10.000 9.091} {3.846 4.000} 2}

test bench-past-limits {a cell just past each limit prints 10.010 and 5.010, which signoff judges; the bench judges nothing} -body {
    lassign [stub_bench {
        spiral_ref {l_library 1.1001 l_sum 1.0 r_library 1.0501 r_magic 1.0}
    } {spiral_ref}] status output
    list $status [figures $output l_error_pct] [figures $output r_error_pct] [figures $output points]
} -result {0 10.010 5.010 1}

test bench-inside-limits {a cell just inside each limit prints 9.990 and 4.990} -body {
    lassign [stub_bench {
        spiral_ref {l_library 1.0999 l_sum 1.0 r_library 0.9501 r_magic 1.0}
    } {spiral_ref}] status output
    list $status [figures $output l_error_pct] [figures $output r_error_pct]
} -result {0 9.990 4.990}

test bench-missing-gds {a cell without its GDS fails the whole bench with one line, and no figure is printed} -body {
    lassign [stub_bench {
        spiral_ref {l_library 4.4 l_sum 4.0 r_library 5.0 r_magic 5.2}
        spiral_vco {l_library 4.0 l_sum 4.4 r_library 2.6 r_magic 2.5}
    } {spiral_ref spiral_vco} {spiral_vco}] status output
    list $status [figures $output l_error_pct] [figures $output points] \
        [llength [regexp -all -inline -line {^inductor: .*$} $output]] [regexp {inductor: spiral_vco: no layout} $output]
} -result {1 {} {} 1 1}

test bench-resistance-fails {Magic's resistance failing on one cell prints its reason and no r_error_pct for it, in either order} -body {
    lassign [stub_bench {
        spiral_ref {l_library 4.4 l_sum 4.0 r_library 5.0 r_magic fail}
        spiral_vco {l_library 4.0 l_sum 4.4 r_library 2.6 r_magic 2.5}
    } {spiral_ref spiral_vco}] status output
    lassign [stub_bench {
        spiral_ref {l_library 4.4 l_sum 4.0 r_library 5.0 r_magic fail}
        spiral_vco {l_library 4.0 l_sum 4.4 r_library 2.6 r_magic 2.5}
    } {spiral_vco spiral_ref}] second_status second
    list $status [figures $output l_error_pct] [figures $output r_error_pct] [figures $output points] \
        [regexp {spiral_ref: R_dc 5.0000 ohm in the library, not measured by Magic: inductor: spiral_ref: Magic's resistance failed: stub: no r_magic for spiral_ref} $output] \
        $second_status [figures $second r_error_pct]
} -result {0 {10.000 9.091} 4.000 2 1 0 4.000}

test bench-model-fails {the model writer failing on one cell fails the bench with its last line} -body {
    lassign [stub_bench {
        spiral_ref {l_library fail l_sum 4.0 r_library 5.0 r_magic 5.0}
    } {spiral_ref}] status output
    list $status [figures $output l_error_pct] [regexp {inductor: spiral_ref: the model writer} $output]
} -result {1 {} 1}

test bench-not-listed {a cell that the geometry table does not hold fails} -body {
    lassign [stub_bench {other {l_library 1 l_sum 1 r_library 1 r_magic 1}} {other}] status output
    list $status [regexp {other is not in the geometry table} $output]
} -result {1 1}

test bench-garbled-table {a table entry without its shunt fails} -body {
    set table [case_file table.tcl "set spiral_sweep {spiral_ref {style plain turns 3.5 radius 150 width 15 spacing 2}}\n"]
    lassign [stub_bench {spiral_ref {l_library 1 l_sum 1 r_library 1 r_magic 1}} {spiral_ref} {} $table] status output
    list $status [regexp {where an entry holds style, turns, radius, width, spacing, shunt once each} $output]
} -result {1 1}

test bench-no-table {a geometry table that sets no spiral_sweep fails} -body {
    set table [case_file plain.tcl "spiral_ref {style plain turns 3.5 radius 150 width 15 spacing 2 shunt 0}\n"]
    lassign [stub_bench {spiral_ref {l_library 1 l_sum 1 r_library 1 r_magic 1}} {spiral_ref} {} $table] status output
    list $status [regexp {sets no spiral_sweep} $output]
} -result {1 1}

test bench-unsafe-table {a geometry table that runs a command is refused, since it runs in a safe interpreter} -body {
    set table [case_file unsafe.tcl "exec touch [file join $::cases touched]\nset spiral_sweep {}\n"]
    lassign [stub_bench {spiral_ref {l_library 1 l_sum 1 r_library 1 r_magic 1}} {spiral_ref} {} $table] status output
    list $status [file exists [file join $::cases touched]] [regexp {sets no spiral_sweep} $output]
} -result {1 0 1}

test bench-twice {a cell listed twice fails} -body {
    lassign [stub_bench {spiral_ref {l_library 1 l_sum 1 r_library 1 r_magic 1}} {spiral_ref spiral_ref}] status output
    list $status [regexp {spiral_ref is listed twice} $output]
} -result {1 1}

# The bench on the real tools

test bench-square {a Manhattan square spiral runs through the real reader, sum and Magic, and its errors follow from their figures} -body {
    set folder [file join $::cases square]
    file mkdir $folder
    set gds [inductor_gds::square [file join $folder square.gds]]
    set table [case_file square_table.tcl "set spiral_sweep {square {style symmetric turns 2 radius 80 width 10 spacing 2 shunt 0}}\n"]
    set values [case_file square_values.tcl "square {l_library 1.5 r_library 2.5}\n"]
    lassign [bench -geometry $table -dir $folder -work [file join $::cases square_work] \
        -model [list tclsh $::stub model $values] square] status output

    # Run the sum and Magic alone on the same cell
    set segments [file join $::cases alone.segments]
    exec tclsh [file join $::project checks spiral_segments.tcl] $gds square > $segments 2> [file join $::cases alone.log]
    set sum [figure [exec python3 [file join $::project crosscheck coil_filaments.py] greenhouse $segments] l_nh]
    set magic [figure [exec tclsh [file join $::project checks spiral_resistance.tcl] $gds square 2>@1] r_magic_ohm]
    puts "bench: square spiral, sum $sum nH, Magic $magic ohm, [join [lrange [split $output \n] end-3 end] {, }]"
    list $status [expr {[figures $output l_error_pct] eq [format %.3f [expr {abs(1.5 - $sum) / $sum * 100}]]}] \
        [expr {[figures $output r_error_pct] eq [format %.3f [expr {abs(2.5 - $magic) / $magic * 100}]]}] \
        [figures $output points] [expr {$magic > 2.6 && $magic < 2.7}]
} -result {0 1 1 1 1}

# One point of each figure by hand

test hand-inductance {the model writer's L of a symmetric coil of 2 turns, 80 um radius, 10 um at 2 um, is the current-sheet formula worked by hand} -body {
    set output [exec tclsh [file join $::project models coil_model.tcl] -style symmetric -turns 2 -radius 80 \
        -width 10 -spacing 2 -shunt 0 -name hand -output [file join $::cases hand.spice]]
    # Mohan's current-sheet constants for an octagon are c1 1.07, c2 2.29, c3 0 and c4 0.19
    # d_out 160 um, d_in = 160 - 2 n w - 2 (n - 1) s = 160 - 40 - 4 = 116 um
    # d_avg 138 um, fill (160 - 116) / (160 + 116) = 0.15942
    # L = mu0 n^2 d_avg c1 / 2 (ln(c2 / fill) + c3 fill + c4 fill^2) = 0.99070 nH
    set fill [expr {44.0 / 276.0}]
    set hand [expr {$::mu0 * 2 * 2 * 138e-6 * 1.07 / 2 * (log(2.29 / $fill) + 0.0 * $fill + 0.19 * $fill * $fill) * 1e9}]
    puts [format "hand: L %s nH from the model writer against %.4f by hand" [figure $output l_nh] $hand]
    list [format %.4f $hand] [expr {abs([figure $output l_nh] - $hand) < 1e-4}]
} -result {0.9907 1}

test hand-resistance {the model writer's R_dc of the same coil is its drawn squares of metal5 and metal4 and its via4 cuts counted by hand} -body {
    set gds [file join $::cases hand.gds]
    set drawn [magic_run [string map [list @PATH@ [file join $::project numtank] @GDS@ $gds] {
        lappend auto_path @PATH@
        package require numtank
        cellname rename (UNNAMED) hand
        load hand
        numtank::spiral symmetric 2 80 10 2
        gds write @GDS@
    }]]
    set length [dict create metal5 0.0 metal4 0.0]
    foreach segment [coil::segments $gds hand] {
        lassign $segment metal x0 y0 x1 y1 width
        dict set length $metal [expr {[dict get $length $metal] + hypot($x1 - $x0, $y1 - $y0)}]
    }
    # Count squares of the 10 um track at 0.029 and 0.047 ohm/sq, Magic's
    # sheets. One crossing lands on via4 twice; each landing is a field of
    # 10 - 2 x 0.12 = 9.76 um, which Magic's squares-grid of 0.19 um border,
    # 0.8 um cuts at 0.8 um fills with floor((9.76 - 0.38 + 0.8) / 1.6) = 6
    # cuts a side, 36 cuts of 0.38 ohm in parallel.
    set hand [expr {[dict get $length metal5] / 10 * 0.029 + [dict get $length metal4] / 10 * 0.047 + 2 * 0.38 / 36}]
    set output [exec tclsh [file join $::project models coil_model.tcl] -style symmetric -turns 2 -radius 80 \
        -width 10 -spacing 2 -shunt 0 -name hand -output [file join $::cases hand.spice]]
    puts [format "hand: R_dc %s ohm from the model writer against %.4f by hand" [figure $output r_dc_ohm] $hand]
    list [format %.1f [dict get $length metal4]] [expr {abs([figure $output r_dc_ohm] / $hand - 1) < 2e-3}]
} -result {32.8 1}

file delete -force $::cases
# The sweep as make builds it, judged here against the locked spiral limits,
# because signoff runs a bench only on a cell that it can extract
source [file join $::project cells spiral_sweep.tcl]
set sweep_cells [dict keys $spiral_sweep]
set sweep_status [catch {exec tclsh [file join $::project checks inductor_bench.tcl] {*}$sweep_cells 2>@1} sweep_output]
puts $sweep_output

test inductor-sweep-inductance {every coil of the sweep is measured and its L lies within 10 % of the partial-inductance sum} -body {
    set errors [figures $sweep_output l_error_pct]
    list $sweep_status [figures $sweep_output points] [llength $errors] \
        [llength [lmap error $errors {if {$error <= 10} {set error} else continue}]]
} -result {0 12 12 12}

test inductor-sweep-resistance {every coil of the sweep has a DC R from Magic within 5 % of the library's} -body {
    set errors [figures $sweep_output r_error_pct]
    list [llength $errors] [llength [lmap error $errors {if {$error <= 5} {set error} else continue}]]
} -result {12 12}

cleanupTests
