# Layout check geometry tests

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] helpers.tcl]
foreach part {gds_read polygon_rects ext_read rects enclosure netlist_devices} {
    source [file join $::project checks layout $part.tcl]
}

test real-milli {GDSII real 0.001, the usual user unit} -body {
    format %.6g [layout::gds_real [binary format H* 3E4189374BC6A7EF]]
} -result 0.001

test real-nano {GDSII real 1e-9, the usual metre per database unit} -body {
    format %.6g [layout::gds_real [binary format H* 3944B82FA09B5A51]]
} -result 1e-09

test polygon-box {a five-point box is one rectangle} -body {
    layout::polygon_rects {0 0 10 0 10 5 0 5 0 0}
} -result {{0 0 10 5}}

test polygon-ell {an L shape splits into two slabs} -body {
    layout::polygon_rects {0 0 10 0 10 4 4 4 4 10 0 10 0 0}
} -result {{0 0 10 4} {0 4 4 10}}

test polygon-slant {a slanted edge is refused} -body {
    layout::polygon_rects {0 0 10 0 10 5 2 7 0 0}
} -returnCodes error -match glob -result {*not rectilinear*}

test polygon-short {a polygon of two points is refused} -body {
    layout::polygon_rects {0 0 10 0}
} -returnCodes error -match glob -result {*polygon with 2 points*}

# Ring of four sides around a 10 x 10 inner box
set sides {{0 0 30 5} {0 25 30 30} {0 0 5 30} {25 0 30 30}}
set inner {{10 10 20 20}}

test ring-closed {four sides enclose the inner box} -body {
    layout::enclosure $sides $inner
} -result {1 1}

test ring-open-one {a ring cut once is one piece and open} -body {
    layout::enclosure {{0 0 30 5} {0 25 30 30} {0 0 5 30} {25 0 30 12} {25 14 30 30}} $inner
} -result {1 0}

test ring-open-two {a ring cut twice is two pieces and open} -body {
    layout::enclosure {{0 0 14 5} {16 0 30 5} {0 25 30 30} {0 0 5 30} {25 0 30 12} {25 14 30 30}} $inner
} -result {2 0}

test ring-corner {pieces that meet only at a corner leave the ring open} -body {
    layout::enclosure {{0 0 30 5} {0 25 30 30} {0 5 5 30} {30 5 35 25}} $inner
} -result {2 0}

test ring-empty {no ring shapes give no piece and no enclosure} -body {
    layout::enclosure {} $inner
} -result {0 0}

test touch-edge {rectangles sharing an edge touch} -body {
    list [layout::touches {0 0 5 5} {5 0 9 5}] [layout::touches {0 0 5 5} {5 5 9 9}] [layout::touches {0 0 5 5} {6 0 9 5}]
} -result {1 0 0}

test groups-chain {a chain of touching rectangles is one group, a far one another} -body {
    lsort [lmap group [layout::groups {{0 0 5 5} {20 0 25 5} {5 0 9 5} {9 0 12 5}}] {llength $group}]
} -result {1 3}

proc write_file {name text} {
    set path [file join $::scratch $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

test ext-device {a device record gives its point, gate and diffusions} -body {
    set path [write_file good.ext "scale 1000 1 500000\ndevice msubckt sky130_fd_pr__nfet_g5v0d10v5 74 0 75 1 l=100 w=3000 \"vss\" \"tail\" 200 0 \"outp\" 3000 111000,3074 \"tail\" 3000 222000,6148\n"]
    set device [lindex [layout::ext_read $path] 0]
    list [dict get $device x] [dict get $device gate] [dict get $device diffusion]
} -result {74.5 tail {outp tail}}

test ext-garbled {a device record cut short is refused} -body {
    layout::ext_read [write_file bad.ext "device msubckt sky130_fd_pr__nfet_g5v0d10v5 74 0 75 1 l=100 w=3000 \"vss\" \"tail\" 200\n"]
} -returnCodes error -match glob -result {*terminal fields*}

test ext-bad-position {a device position that is not a number is refused} -body {
    layout::ext_read [write_file badpos.ext "device msubckt m 7a 0 75 1 \"vss\" \"g\" 2 0 \"d\" 3 0 \"s\" 3 0\n"]
} -returnCodes error -match glob -result {*bad device position*}

test ext-missing {a missing extraction file is refused} -body {
    layout::ext_read [file join $::scratch none.ext]
} -returnCodes error -match glob -result {*no extraction file*}

test netlist-count {transistors of one subcircuit are counted, continuation lines joined} -body {
    layout::netlist_devices [write_file count.spice ".subckt a x y\nX1 x y x y\n+ sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5\nX2 x y x y sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5\nC1 x y 1f\n.ends\n.subckt b x\nX3 x x x x sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5\n.ends\n"] a
} -result 2

test netlist-no-cell {a netlist without the cell is refused} -body {
    layout::netlist_devices [write_file other.spice ".subckt b x\n.ends\n"] a
} -returnCodes error -match glob -result {*no subcircuit a*}

cleanupTests
