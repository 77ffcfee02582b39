# Coil segment reader tests

package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] helpers.tcl]
source [file join $::project tests cases inductor_gds.tcl]
source [file join $::project checks spiral_segments.tcl]
lappend auto_path [file join $::project numtank]
package require numtank

set ::cases [file join $::scratch inductor_[pid]]
file mkdir $::cases

# Segments with each one's ends in sorted order, since a lone track has no direction
proc undirected {tracks} {
    lmap track $tracks {
        lmap segment $track {
            lassign $segment x0 y0 x1 y1 width
            concat [lsort -real -index 0 [list [list $x0 $y0] [list $x1 $y1]]] $width
        }
    }
}

# Runs the segment reader as the bench does; returns {exit-code list messages}
proc read_segments {gds cell} {
    set out [file join $::cases $cell.out]
    set err [file join $::cases $cell.err]
    set status [catch {exec tclsh [file join $::project checks spiral_segments.tcl] $gds $cell > $out 2> $err}]
    set lists {}
    foreach file [list $out $err] {
        set handle [open $file r]
        lappend lists [string trim [read $handle]]
        close $handle
    }
    return [list $status {*}$lists]
}

# Segment lines of a listing, comments left out
proc listed {text} {
    return [lsearch -all -inline -not -glob [split $text \n] #*]
}

# One flat cell of elements, in 1 nm units
proc case_gds {name elements} {
    return [inductor_gds::write [file join $::cases $name.gds] top $elements]
}

# Draws one coil in Magic into the case folder and returns its GDS
proc drawn_coil {cell command} {
    set gds [file join $::cases $cell.gds]
    set output [magic_run [string map [list @PATH@ [file join $::project numtank] @CELL@ $cell @COMMAND@ $command @GDS@ $gds] {
        lappend auto_path @PATH@
        package require numtank
        cellname rename (UNNAMED) @CELL@
        load @CELL@
        @COMMAND@
        gds write @GDS@
    }]]
    if {![file isfile $gds]} {
        error "Magic wrote no GDS for $cell: $output"
    }
    return $gds
}

# Matches the drawn segments against the generator's centre line. Every
# segment of the line must appear in order, and each other segment must be
# metal4 lying along a metal5 one. Returns {matched extra widths-off}.
proc against_path {segments path width} {
    set line [dict get $path segments]
    set k 0
    set extra 0
    set off 0
    set close {{a b} {expr {abs($a - $b) < 0.001}}}
    foreach segment $segments {
        lassign $segment metal x0 y0 x1 y1 drawn_width
        if {abs($drawn_width - $width) > 0.01} { incr off }
        if {$k < [llength $line]} {
            lassign [lindex $line $k] want_metal w0 w1 w2 w3
            if {$metal eq $want_metal && [apply $close $x0 $w0] && [apply $close $y0 $w1] \
                && [apply $close $x1 $w2] && [apply $close $y1 $w3]} {
                incr k
                continue
            }
        }
        set under 0
        foreach other $segments {
            if {[lindex $other 0] ne "metal5" || $metal ne "metal4"} { continue }
            lassign [coil::place $other $x0 $y0] along_0 across_0 length
            lassign [coil::place $other $x1 $y1] along_1 across_1
            if {max($across_0, $across_1) < 0.001 && min($along_0, $along_1) > -0.001 && max($along_0, $along_1) < $length + 0.001} {
                set under 1
            }
        }
        if {!$under} { return [list $k $extra $off "unmatched $segment"] }
        incr extra
    }
    return [list [expr {$k == [llength $line]}] $extra $off]
}

# The polygon reading mode

test gds-polygons-triangle {a triangle and a text are read whole in polygons mode, in nm} -body {
    layout::gds_read [case_gds triangle [list [inductor_gds::polygon 72 20 {0 0 10 0 0 10}] \
        [inductor_gds::label 72 p 1 2]]] top polygons
} -result {shapes {72/20 {{0 0 10000 0 0 10000}}} texts {{p 72/0 1000 2000}}}

test gds-polygons-slope {an edge of 30 degrees is refused in polygons mode} -body {
    layout::gds_read [case_gds slope [list [inductor_gds::polygon 72 20 {0 0 10 0 0 5.77}]]] top polygons
} -returnCodes error -match glob -result {*neither Manhattan nor at 45 degrees*}

test gds-polygons-path {a path is still refused in polygons mode} -body {
    layout::gds_read [case_gds path [list [inductor_gds::polygon 72 20 {0 0 10 0 0 10}] \
        [layout_gds::path 72 20 1000 {0 0 0 5000}]]] top polygons
} -returnCodes error -match glob -result {*holds a PATH element*}

test gds-rects-triangle {the rectangle mode still refuses a triangle} -body {
    layout::gds_read [file join $::cases triangle.gds] top
} -returnCodes error -match glob -result {*not rectilinear*}

test gds-mode-unknown {an unknown reading mode is refused} -body {
    layout::gds_read [file join $::cases triangle.gds] top outlines
} -returnCodes error -match glob -result {*unknown GDS reading mode 'outlines'*}

# Pieces of one polygon

test pieces-ell {an L shape splits into two slabs} -body {
    layout::polygon_pieces {0 0 10 0 10 4 4 4 4 10 0 10}
} -result {{0 0 10 0 10 4 0 4} {0 4 4 4 4 10 0 10}}

test pieces-parallelogram {a 45-degree parallelogram is one piece} -body {
    layout::polygon_pieces {0 0 10 0 20 10 10 10}
} -result {{0 0 10 0 20 10 10 10}}

test pieces-crossing {a polygon whose edges cross is refused} -body {
    layout::polygon_pieces {0 0 10 10 10 0 0 10}
} -returnCodes error -match glob -result {*edges cross*}

# Tracks from outlines

test tracks-rectangle {a 100 by 10 rectangle is one track along its length, half a width inside each end} -body {
    undirected [layout::tracks {{0 0 100 0 100 10 0 10}}]
} -result {{{{5.0 5.0} {95.0 5.0} 10.0}}}

test tracks-tiles {two rectangles that meet along an edge are one track} -body {
    undirected [layout::tracks {{0 0 40 0 40 10 0 10} {40 0 100 0 100 10 40 10}}]
} -result {{{{5.0 5.0} {95.0 5.0} 10.0}}}

test tracks-square {a square has no length of track and is refused} -body {
    layout::tracks {{0 0 10 0 10 10 0 10}}
} -returnCodes error -match glob -result {*too short*}

test tracks-overlap {two overlapping rectangles are refused} -body {
    layout::tracks {{0 0 40 0 40 10 0 10} {30 0 100 0 100 10 30 10}}
} -returnCodes error -match glob -result {*overlap*}

test tracks-tee {a T junction is no single track and is refused} -body {
    layout::tracks {{0 0 100 0 100 10 0 10} {45 10 55 10 55 60 45 60}}
} -returnCodes error -match glob -result {*not one track*}

test tracks-hole {a ring with a hole is refused} -body {
    layout::tracks {{0 0 30 0 30 10 0 10} {0 20 30 20 30 30 0 30} {0 10 10 10 10 20 0 20} {20 10 30 10 30 20 20 20}}
} -returnCodes error -match glob -result {*hole*}

# Segments of hand-made cells

test segments-bend {a track with a 45-degree stretch, drawn in rectangles and triangles, a crossunder and a lead read as five segments from p to n} -body {
    lassign [read_segments [inductor_gds::bend [file join $::cases bend.gds]] bend] status text messages
    list $status [listed $text]
} -result {0 {{metal5 0.0000 0.0000 40.0000 0.0000 10.0000} {metal5 40.0000 0.0000 70.0000 30.0000 10.0056} {metal5 70.0000 30.0000 70.0000 80.0000 10.0000} {metal4 70.0000 80.0000 120.0000 80.0000 10.0000} {metal5 120.0000 80.0000 150.0000 80.0000 10.0000}}}

test segments-square {a Manhattan square spiral drawn as one outline reads as its ten segments from p to n} -body {
    lassign [read_segments [inductor_gds::square [file join $::cases square.gds]] square] status text messages
    list $status [listed $text]
} -result {0 {{metal5 -20.0000 -20.0000 120.0000 -20.0000 10.0000} {metal5 120.0000 -20.0000 120.0000 120.0000 10.0000} {metal5 120.0000 120.0000 -20.0000 120.0000 10.0000} {metal5 -20.0000 120.0000 -20.0000 20.0000 10.0000} {metal5 -20.0000 20.0000 80.0000 20.0000 10.0000} {metal5 80.0000 20.0000 80.0000 80.0000 10.0000} {metal5 80.0000 80.0000 20.0000 80.0000 10.0000} {metal5 20.0000 80.0000 20.0000 50.0000 10.0000} {metal4 20.0000 50.0000 -50.0000 50.0000 10.0000} {metal5 -50.0000 50.0000 -50.0000 0.0000 10.0000}}}

test segments-progress {the reader reports the tracks it found and the path it followed} -body {
    lassign [read_segments [file join $::cases bend.gds] bend] status text messages
    list [regexp {metal5 7 shapes in 2 tracks, metal4 1 shapes in 1 tracks} $messages] \
        [regexp {5 segments from p to n, 0 stacked on another metal, 2 via4 joins} $messages]
} -result {1 1}

test segments-missing {a missing GDS fails} -body {
    lassign [read_segments [file join $::cases none.gds] bend] status text messages
    list $status $text [regexp {no layout file} $messages]
} -result {1 {} 1}

test segments-garbled {a GDS cut short fails} -body {
    set handle [open [file join $::cases bend.gds] rb]
    set data [read $handle]
    close $handle
    set path [file join $::cases cut.gds]
    layout_gds::write $path [string range $data 0 end-11]
    lassign [read_segments $path bend] status text messages
    list $status $text [regexp {cut short|bad record length|ENDLIB} $messages]
} -result {1 {} 1}

test segments-no-labels {a coil without its p and n labels fails} -body {
    lassign [read_segments [inductor_gds::bend [file join $::cases unlabelled.gds] {track crossunder lead vias}] bend] status text messages
    list $status [regexp {0 points carry the label p} $messages]
} -result {1 1}

test segments-no-vias {a crossunder without via4 at its landings leaves no path from p to n} -body {
    lassign [read_segments [inductor_gds::bend [file join $::cases novia.gds] {track crossunder lead labels}] bend] status text messages
    list $status [regexp {no drawn path joins p to n} $messages]
} -result {1 1}

test segments-gap {a coil without its crossunder leaves no path from p to n} -body {
    lassign [read_segments [inductor_gds::bend [file join $::cases gap.gds] {track lead vias labels}] bend] status text messages
    list $status [regexp {no drawn path joins p to n} $messages]
} -result {1 1}

test segments-stub {a metal4 stub that carries no current and lies under no path is refused} -body {
    set path [inductor_gds::bend [file join $::cases stub_base.gds]]
    set handle [open $path rb]
    set base [read $handle]
    close $handle
    set stub [inductor_gds::polygon 71 20 {-5 -30 45 -30 45 -20 -5 -20}]
    layout_gds::write [file join $::cases stub.gds] [string range $base 0 end-8]$stub[string range $base end-7 end]
    lassign [read_segments [file join $::cases stub.gds] bend] status text messages
    list $status [regexp {metal4 segment .* carries no current} $messages]
} -result {1 1}

# Segments of drawn coils against the generator's centre line
puts "segments: drawing the referenced and the VCO coil in Magic"

test segments-drawn-ref {the referenced plain spiral drawn by Magic reads as the generator's centre line, 15 um wide} -body {
    set gds [drawn_coil drawn_ref {numtank::spiral plain 3.5 150 15 2}]
    against_path [coil::segments $gds drawn_ref] [numtank::spiral_path plain 3.5 150 15 2] 15
} -result {1 0 0}

test segments-drawn-vco {the VCO coil drawn by Magic reads as the generator's centre line, with 29 shunt segments stacked under metal5} -body {
    set gds [drawn_coil drawn_vco {numtank::spiral symmetric 3 205 25 2 -shunt 1}]
    puts "segments: drawn_vco read, [llength [coil::segments $gds drawn_vco]] segments"
    against_path [coil::segments $gds drawn_vco] [numtank::spiral_path symmetric 3 205 25 2] 25
} -result {1 29 0}

file delete -force $::cases
cleanupTests
