# Layout check geometry tests

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] helpers.tcl]
foreach part {gds_read polygon_rects ext_read rects enclosure netlist_devices rings fingers pair_figures row_figures} {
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
    set path [write_file equiv.ext "equiv \"s\" \"da\"\nequiv \"tail\" \"s\"\ndevice msubckt sky130_fd_pr__nfet_g5v0d10v5 74 0 75 1 \"vss\" \"s\" 200 0 \"da\" 3 0 \"tail\" 3 0\n"]
    set device [lindex [layout::ext_read $path] 0]
    list [dict get $device gate] [dict get $device diffusion]
} -result {da {da da}}

test ext-equiv-garbled {an equiv record with one name is refused} -body {
    layout::ext_read [write_file equiv_bad.ext "equiv \"s\"\n"]
} -returnCodes error -match glob -result {*not an equiv record*}

# Copy a switch unit's MIM, poly resistor and one transistor record
set ext_mim {device csubckt sky130_fd_pr__cap_mim_m3_1 2949 3322 2950 3323 w=5080 l=5080 "None" "outn" 20096 0 "a" 0 30798336,30896}
set ext_resistor {device rsubckt sky130_fd_pr__res_xhigh_po_0p35 2761 2916 2762 2917 l=3968 "vss" "r" 0 0 "a" 70 30240,1004 "selb" 70 30240,1004}
set ext_nfet {device msubckt sky130_fd_pr__nfet_g5v0d10v5 74 0 75 1 l=100 w=3000 "vss" "g" 200 0 "a" 3000 111000,3074 "b" 3000 222000,6148}

test ext-skip-others {a MIM and a poly resistor are skipped and counted, the transistor is read with its body} -body {
    set path [write_file others.ext "$ext_mim\n$ext_resistor\n$ext_nfet\n$ext_mim\n"]
    set devices [layout::ext_read $path skipped]
    list [llength $devices] [dict get [lindex $devices 0] body] [dict get [lindex $devices 0] diffusion] $skipped
} -result {1 vss {a b} {sky130_fd_pr__cap_mim_m3_1 2 sky130_fd_pr__res_xhigh_po_0p35 1}}

test ext-other-garbled {a MIM record cut inside its last terminal is refused} -body {
    layout::ext_read [write_file mim_cut.ext "[lrange $ext_mim 0 end-1]\n$ext_nfet\n"]
} -returnCodes error -match glob -result {*5 terminal fields after its substrate*}

test ext-other-no-terminal {a resistor record that ends at its substrate is refused} -body {
    layout::ext_read [write_file resistor_cut.ext "[lrange $ext_resistor 0 8]\n"]
} -returnCodes error -match glob -result {*0 terminal fields after its substrate*}

test ext-unknown-class {a record of a class that Magic does not write is refused} -body {
    layout::ext_read [write_file unknown.ext "[lreplace $ext_mim 1 1 widget]\n"]
} -returnCodes error -match glob -result {*unknown device class 'widget'*}

test ext-short-resistor {a plain resistor record shorter than Magic writes one is refused} -body {
    layout::ext_read [write_file devres.ext "device devres sky130_fd_pr__res_generic_po 1 2 3 4\n"]
} -returnCodes error -match glob -result {*devres record of 7 words, too short*}

test ext-transistor-class {a transistor model in a resistor record is refused} -body {
    layout::ext_read [write_file fet_as_resistor.ext "[lreplace $ext_resistor 2 2 sky130_fd_pr__nfet_g5v0d10v5]\n"]
} -returnCodes error -match glob -result {*holds transistor sky130_fd_pr__nfet_g5v0d10v5 as a rsubckt record*}

test ext-mosfet-class {a mosfet record gives length and width, then parameters, then its body} -body {
    set path [write_file mosfet.ext "device mosfet sky130_fd_pr__nfet_01v8 74 0 75 1 100 3000 as=1 \"vss\" \"g\" 200 0 \"a\" 3000 0 \"b\" 3000 0\n"]
    set device [lindex [layout::ext_read $path] 0]
    list [dict get $device body] [dict get $device gate] [dict get $device diffusion]
} -result {vss g {a b}}

test ext-mosfet-no-size {a mosfet record without its length and width is refused} -body {
    layout::ext_read [write_file mosfet_bad.ext "device mosfet sky130_fd_pr__nfet_01v8 74 0 75 1 as=1 \"vss\" \"g\" 200 0 \"a\" 3000 0 \"b\" 3000 0\n"]
} -returnCodes error -match glob -result {*no length and width*}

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

test shared-none {fingers that share no net leave none, whatever follows} -body {
    layout::shared_nets [list [dict create diffusion {s d1}] [dict create diffusion {p q}] [dict create diffusion {s d1}] [dict create diffusion {s d2}]]
} -result {}

# Makes one finger at x um, an nfet with its body on vss unless told
proc row_finger {x gate diffusion {body vss} {model sky130_fd_pr__nfet_g5v0d10v5}} {
    return [dict create gate $gate diffusion $diffusion body $body model $model x [expr {$x * 1000.0}] y 0.0 area 1.0 row 0 end 0]
}

# Returns the dummy count and line of one row of fingers
proc one_row {args} {
    set found [dict create fingers $args rows [list [dict create rects {{0 0 9000 2000}} box {0 0 9000 2000}]]]
    set figures [layout::row_figures $found]
    return [list [dict get $figures missing_dummies] [lindex [dict get $figures lines] 0]]
}

test row-body-dummies {a switch row whose end gates sit on the body has a dummy at each end} -body {
    one_row [row_finger 0 vss {vss a}] [row_finger 1 g {a b}] [row_finger 2 g {b a}] [row_finger 3 vss {a vss}]
} -result {0 {row (0.000, 0.000) to (9.000, 2.000) um: 4 nfet fingers, a dummy at both ends}}

test row-left-bare {a switch row that starts with an active finger misses its left dummy} -body {
    one_row [row_finger 1 g {a b}] [row_finger 2 g {b a}] [row_finger 3 vss {a vss}]
} -result {1 {row (0.000, 0.000) to (9.000, 2.000) um: 3 nfet fingers, no dummy at the left end}}

test row-right-bare {a switch row that ends with an active finger misses its right dummy} -body {
    one_row [row_finger 0 vss {vss a}] [row_finger 1 g {a b}] [row_finger 2 g {b a}]
} -result {1 {row (0.000, 0.000) to (9.000, 2.000) um: 3 nfet fingers, no dummy at the right end}}

test row-both-bare {a row of active fingers misses both dummies} -body {
    one_row [row_finger 1 g {a b}] [row_finger 2 g {b a}]
} -result {2 {row (0.000, 0.000) to (9.000, 2.000) um: 2 nfet fingers, no dummy at the left and right ends}}

test row-tied-inner {an end gate tied to its inner strip, with no common source, is no dummy} -body {
    one_row [row_finger 0 vss {vss a}] [row_finger 1 g {a b}] [row_finger 2 g {b a}] [row_finger 3 a {a vss}]
} -result {1 {row (0.000, 0.000) to (9.000, 2.000) um: 4 nfet fingers, no dummy at the right end}}

test row-source-dummies {end gates tied to the common source of a pair are dummies} -body {
    one_row [row_finger 0 s {s da} vss] [row_finger 1 ga {da s}] [row_finger 2 gb {s db}] [row_finger 3 s {db s} vss]
} -result {0 {row (0.000, 0.000) to (9.000, 2.000) um: 4 nfet fingers, a dummy at both ends}}

test row-no-body {an end gate on a net named None is no body tie} -body {
    one_row [row_finger 0 None {None a} None] [row_finger 1 g {a b} None] [row_finger 2 g {b a} None]
} -result {2 {row (0.000, 0.000) to (9.000, 2.000) um: 3 nfet fingers, no dummy at the left and right ends}}

test row-single {a row of one finger is a single device and asks for no dummy} -body {
    one_row [row_finger 1 g {a b} vdd sky130_fd_pr__pfet_g5v0d10v5]
} -result {0 {row (0.000, 0.000) to (9.000, 2.000) um: 1 pfet finger, a single device, no end dummy asked}}

test row-no-active {a row of two dummies and no active finger is refused} -body {
    one_row [row_finger 0 vss {vss a}] [row_finger 1 vss {a vss}]
} -returnCodes error -match glob -result {*none of them is active*}

test row-mixed {a row of an nfet and a pfet is refused} -body {
    one_row [row_finger 0 g {a b}] [row_finger 1 g {b a} vdd sky130_fd_pr__pfet_g5v0d10v5]
} -returnCodes error -match glob -result {*types n, p*}

test row-unknown-type {a row of a transistor that is neither nfet nor pfet is refused} -body {
    one_row [row_finger 0 g {a b} vss sky130_fd_pr__special_fet] [row_finger 1 g {b a}]
} -returnCodes error -match glob -result {*types ?, n*}

# Draws rings of one kind as shapes in nm, each a box and the sides to leave
# out, with tap, licon, li and metal 1 on every side
proc ring_shapes {kind rings} {
    set shapes [dict create]
    foreach {box skip} $rings {
        lassign $box x0 y0 x1 y1
        foreach {side rect} [list south [list $x0 $y0 $x1 [expr {$y0 + 410}]] north [list $x0 [expr {$y1 - 410}] $x1 $y1] \
            west [list $x0 $y0 [expr {$x0 + 410}] $y1] east [list [expr {$x1 - 410}] $y0 $x1 $y1]] {
            if {$side in $skip} { continue }
            foreach key {65/44 66/44 67/20 68/20} { dict lappend shapes $key $rect }
        }
        dict lappend shapes [expr {$kind eq "p" ? "94/20" : "93/44"}] $box
        if {$kind eq "n"} { dict lappend shapes 64/20 [list [expr {$x0 - 330}] [expr {$y0 - 330}] [expr {$x1 + 330}] [expr {$y1 + 330}]] }
    }
    return $shapes
}

# Makes a row of one type in a box
proc typed_row {type box} {
    return [dict create rects [list $box] box $box type $type]
}

test rings-closed {a closed P+ ring around an nfet row has no gap} -body {
    layout::cell_rings [ring_shapes p {{0 0 10000 6000} {}}] [list [typed_row n {2000 2000 8000 4000}]]
} -result {0 {{p ring (0.000, 0.000) to (10.000, 6.000) um around 1 row: tap 0 licon 0 li 0 met1 0}}}

test rings-row-outside {an nfet row outside the only ring counts one gap a layer} -body {
    layout::cell_rings [ring_shapes p {{0 0 10000 6000} {}}] [list [typed_row n {12000 2000 18000 4000}]]
} -result {4 {{p tap (0.000, 0.000) to (10.000, 6.000) um: around no row, not a ring} {nfet row (12.000, 2.000) to (18.000, 4.000) um: in no p ring, 4 gaps}}}

test rings-open-first {of two rings, the first open on its west side counts a gap a layer} -body {
    lindex [layout::cell_rings [ring_shapes p {{0 0 10000 6000} west {20000 0 30000 6000} {}}] \
        [list [typed_row n {2000 2000 8000 4000}] [typed_row n {22000 2000 28000 4000}]]] 0
} -result 4

test rings-open-second {of two rings, the second open on its west side counts a gap a layer} -body {
    lindex [layout::cell_rings [ring_shapes p {{0 0 10000 6000} {} {20000 0 30000 6000} west}] \
        [list [typed_row n {2000 2000 8000 4000}] [typed_row n {22000 2000 28000 4000}]]] 0
} -result 4

test rings-pfet-in-p-ring {a pfet row in a P+ ring alone lacks its N+ ring} -body {
    layout::cell_rings [ring_shapes p {{0 0 10000 6000} {}}] [list [typed_row p {2000 2000 8000 4000}]]
} -result {4 {{p ring (0.000, 0.000) to (10.000, 6.000) um around 1 row: tap 0 licon 0 li 0 met1 0} {pfet row (2.000, 2.000) to (8.000, 4.000) um: in no n ring, 4 gaps}}}

test rings-n-ring {an N+ ring in its N-well around a pfet row has no gap} -body {
    layout::cell_rings [ring_shapes n {{0 0 10000 6000} {}}] [list [typed_row p {2000 2000 8000 4000}]]
} -result {0 {{n ring (0.000, 0.000) to (10.000, 6.000) um around 1 row: tap 0 licon 0 li 0 met1 0 well 0}}}

test rings-n-ring-well-short {an N-well that stops 10 nm inside the N+ ring leaves one piece outside} -body {
    set shapes [ring_shapes n {{0 0 10000 6000} {}}]
    dict set shapes 64/20 {{10 10 9990 5990}}
    layout::cell_rings $shapes [list [typed_row p {2000 2000 8000 4000}]]
} -result {1 {{n ring (0.000, 0.000) to (10.000, 6.000) um around 1 row: tap 0 licon 0 li 0 met1 0 well 1}}}

test rows-order {rows are numbered from the bottom, then from the left} -body {
    set shapes [dict create 65/20 {{5000 0 6000 1000} {0 5000 1000 6000} {0 0 1000 1000}} 66/20 {{400 -200 600 1200}}]
    set device [dict create x 500 y 500 gate g diffusion {a b} body vss model sky130_fd_pr__nfet_g5v0d10v5]
    set found [layout::fingers $shapes [list $device] 1.0]
    list [lmap row [dict get $found rows] {dict get $row box}] [dict get [lindex [dict get $found fingers] 0] row]
} -result {{{0 0 1000 1000} {5000 0 6000 1000} {0 5000 1000 6000}} 0}

cleanupTests
