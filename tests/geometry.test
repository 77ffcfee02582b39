# Layout check geometry tests

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] helpers.tcl]
foreach part {gds_read polygon_rects ext_read rects enclosure netlist_devices} {
    source [file join $::project checks layout $part.tcl]
}
source [file join $::project tests cases layout_gds.tcl]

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

test clip-parts {a tap clipped to two implant pieces keeps only what they cover} -body {
    layout::clip {{0 0 100 10}} {{-5 -5 30 20} {60 5 80 20}}
} -result {{0 0 30 10} {60 5 80 10}}

test clip-none {a tap under no implant has no part left} -body {
    layout::clip {{0 0 100 10}} {{0 20 100 30}}
} -result {}

test subtract-slot {a slot across a strip leaves its two ends} -body {
    layout::subtract {{0 0 100 10}} {{40 -5 50 20}}
} -result {{0 0 40 10} {50 0 100 10}}

test subtract-notch {a notch into one edge leaves the strip in one piece} -body {
    llength [layout::groups [layout::subtract {{0 0 100 10}} {{40 5 50 20}}]]
} -result 1

test subtract-order {two overlapping holes cut the same area in either order} -body {
    set holes {{10 -5 30 20} {20 -5 40 20}}
    list [layout::subtract {{0 0 100 10}} $holes] [layout::subtract {{0 0 100 10}} [lreverse $holes]]
} -result {{{0 0 10 10} {40 0 100 10}} {{0 0 10 10} {40 0 100 10}}}

test subtract-frame {a box pulled 1 inside a ring leaves a one-piece frame} -body {
    set frame [layout::subtract {{0 0 30 5} {0 25 30 30} {0 0 5 30} {25 0 30 30}} {{1 1 29 29}}]
    llength [layout::groups $frame]
} -result 1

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

test ext-equiv {names that an equiv record joins are one net} -body {
    set path [write_file equiv.ext "equiv \"s\" \"da\"\nequiv \"tail\" \"s\"\ndevice msubckt m 74 0 75 1 \"vss\" \"s\" 200 0 \"da\" 3 0 \"tail\" 3 0\n"]
    set device [lindex [layout::ext_read $path] 0]
    list [dict get $device gate] [dict get $device diffusion]
} -result {da {da da}}

test ext-equiv-garbled {an equiv record with one name is refused} -body {
    layout::ext_read [write_file equiv_bad.ext "equiv \"s\"\n"]
} -returnCodes error -match glob -result {*not an equiv record*}

# One-cell libraries in 1 nm units
proc write_library {name elements} {
    set path [file join $::scratch $name.gds]
    layout_gds::write $path [layout_gds::library top $elements]
    return $path
}

test gds-boundary-box {a boundary and a box are read, a text is passed over} -body {
    layout::gds_read [write_library shapes [list [layout_gds::boundary 65 44 {0 0 410 2000}] \
        [layout_gds::box 67 0 {-10 -20 30 40}] [layout_gds::label 67 vss {5 5}]]] top
} -result {65/44 {{0 0 410 2000}} 67/0 {{-10 -20 30 40}}}

test gds-path {a path is refused, not dropped} -body {
    layout::gds_read [write_library path [list [layout_gds::boundary 65 44 {0 0 410 2000}] \
        [layout_gds::path 65 44 410 {205 2000 205 4000}]]] top
} -returnCodes error -match glob -result {*holds a PATH element*}

test gds-node {a node is refused} -body {
    layout::gds_read [write_library node [list [layout_gds::node 65 0 {0 0 10 10}]]] top
} -returnCodes error -match glob -result {*holds a NODE element*}

test gds-path-elsewhere {a path in another cell than the one read is no fault} -body {
    set data [layout_gds::library top [list [layout_gds::boundary 65 44 {0 0 410 2000}]]]
    set other [layout_gds::record 5 2 [binary format S* {2026 1 1 0 0 0 2026 1 1 0 0 0}]][layout_gds::text 6 other][layout_gds::path 65 44 410 {0 0 0 100}][layout_gds::record 7 0]
    set path [file join $::scratch elsewhere.gds]
    layout_gds::write $path [string range $data 0 end-4]$other[layout_gds::record 4 0]
    layout::gds_read $path top
} -result {65/44 {{0 0 410 2000}}}

test gds-unknown-record {a record of a type past the GDSII table is refused} -body {
    set data [layout_gds::library top [list [layout_gds::boundary 65 44 {0 0 410 2000}]]]
    set path [file join $::scratch unknown.gds]
    layout_gds::write $path [string range $data 0 end-8][layout_gds::record 90 0][string range $data end-7 end]
    layout::gds_read $path top
} -returnCodes error -match glob -result {*unknown type 90*}

cleanupTests
