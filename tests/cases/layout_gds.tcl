# GDSII writer and editor for layout cases

namespace eval layout_gds {
    variable checks [file normalize [file join [file dirname [info script]] .. .. checks layout]]
}
foreach part {gds_read polygon_rects rects} {
    source [file join $layout_gds::checks $part.tcl]
}

proc layout_gds::record {type datatype {body ""}} {
    return [binary format Sucuc [expr {4 + [string length $body]}] $type $datatype]$body
}

# Eight-byte GDSII real of a positive value
proc layout_gds::real {value} {
    set exponent 0
    while {$value >= 1.0} { set value [expr {$value / 16.0}]; incr exponent }
    while {$value < 1.0 / 16.0} { set value [expr {$value * 16.0}]; incr exponent -1 }
    set bytes [list [expr {64 + $exponent}]]
    for {set k 0} {$k < 7} {incr k} {
        set value [expr {$value * 256.0}]
        set byte [expr {int($value)}]
        lappend bytes $byte
        set value [expr {$value - $byte}]
    }
    return [binary format cu* $bytes]
}

proc layout_gds::text {type string} {
    if {[string length $string] % 2} { append string "\0" }
    return [record $type 6 $string]
}

# Elements in database units
proc layout_gds::boundary {layer datatype rect} {
    lassign $rect x0 y0 x1 y1
    return [record 8 0][record 13 2 [binary format S $layer]][record 14 2 [binary format S $datatype]][record 16 3 [binary format I* [list $x0 $y0 $x1 $y0 $x1 $y1 $x0 $y1 $x0 $y0]]][record 17 0]
}

proc layout_gds::box {layer boxtype rect} {
    lassign $rect x0 y0 x1 y1
    return [record 45 0][record 13 2 [binary format S $layer]][record 46 2 [binary format S $boxtype]][record 16 3 [binary format I* [list $x0 $y0 $x1 $y0 $x1 $y1 $x0 $y1 $x0 $y0]]][record 17 0]
}

proc layout_gds::path {layer datatype width points} {
    return [record 9 0][record 13 2 [binary format S $layer]][record 14 2 [binary format S $datatype]][record 15 3 [binary format I $width]][record 16 3 [binary format I* $points]][record 17 0]
}

proc layout_gds::node {layer nodetype points} {
    return [record 21 0][record 13 2 [binary format S $layer]][record 26 2 [binary format S $nodetype]][record 16 3 [binary format I* $points]][record 17 0]
}

proc layout_gds::label {layer string point} {
    return [record 12 0][record 13 2 [binary format S $layer]][record 22 2 [binary format S 0]][record 16 3 [binary format I* $point]][text 25 $string][record 17 0]
}

# Whole library of one cell, 1 nm database units
proc layout_gds::library {cell elements} {
    set stamp [binary format S* {2026 1 1 0 0 0 2026 1 1 0 0 0}]
    return [record 0 2 [binary format S 600]][record 1 2 $stamp][text 2 cases][record 3 5 [real 0.001][real 1e-9]][record 5 2 $stamp][text 6 $cell][join $elements ""][record 7 0][record 4 0]
}

proc layout_gds::write {path data} {
    set handle [open $path wb]
    puts -nonewline $handle $data
    close $handle
}

# Copies a GDS file and edits one cell on the way: cuts is a list of
# layer/datatype and a window {x0 y0 x1 y1} in um, whose area is removed from
# every boundary on that layer, and extra holds whole elements to add.
proc layout_gds::edit {from to cell cuts {extra ""}} {
    set handle [open $from rb]
    set data [read $handle]
    close $handle

    # Collect the windows in database units
    set per_um [units $from]
    set windows [dict create]
    foreach {key window} $cuts {
        dict lappend windows $key [lmap value $window {expr {round($value * $per_um)}}]
    }

    # Copy every record, rewriting the boundaries that a window touches
    set out ""
    set offset 0
    set size [string length $data]
    set current ""
    set element ""
    while {$offset < $size} {
        binary scan $data @${offset}Sucu length type
        set bytes [string range $data $offset [expr {$offset + $length - 1}]]
        set body [string range $bytes 4 end]
        incr offset $length
        switch -- $type {
            6 { set current [string trimright $body "\0"] }
            7 { if {$current eq $cell} { append out $extra } }
            8 { if {$current eq $cell} { set element [dict create bytes ""] } }
            13 { if {$element ne ""} { binary scan $body Su value; dict set element layer $value } }
            14 { if {$element ne ""} { binary scan $body Su value; dict set element datatype $value } }
            16 { if {$element ne ""} { binary scan $body I* value; dict set element xy $value } }
        }
        if {$element eq ""} {
            append out $bytes
            continue
        }
        dict append element bytes $bytes
        if {$type != 17} { continue }

        # Cut the finished boundary
        set key [dict get $element layer]/[dict get $element datatype]
        if {[dict exists $windows $key]} {
            set rects [layout::subtract [layout::polygon_rects [dict get $element xy]] [dict get $windows $key]]
            foreach rect $rects {
                append out [boundary [dict get $element layer] [dict get $element datatype] $rect]
            }
        } else {
            append out [dict get $element bytes]
        }
        set element ""
    }
    write $to $out
}

# Database units per um of a GDS file
proc layout_gds::units {path} {
    set handle [open $path rb]
    set data [read $handle]
    close $handle
    set offset 0
    while {$offset < [string length $data]} {
        binary scan $data @${offset}Sucu length type
        if {$type == 3} {
            return [expr {1e-6 / [layout::gds_real [string range $data [expr {$offset + 12}] [expr {$offset + 19}]]]}]
        }
        incr offset $length
    }
    error "layout_gds: $path has no UNITS record"
}
