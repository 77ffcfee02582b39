# GDSII reader

namespace eval layout {}

# GDSII eight-byte real: sign, excess-64 base-16 exponent, 56-bit mantissa
proc layout::gds_real {bytes} {
    binary scan $bytes cu1cu* first rest
    set sign [expr {$first & 0x80 ? -1 : 1}]
    set exponent [expr {($first & 0x7f) - 64}]
    set mantissa 0.0
    set scale [expr {1.0 / 256.0}]
    foreach byte $rest {
        set mantissa [expr {$mantissa + $byte * $scale}]
        set scale [expr {$scale / 256.0}]
    }
    return [expr {$sign * $mantissa * pow(16.0, $exponent)}]
}

# Returns a dict of "layer/datatype" to a list of rectangles {x0 y0 x1 y1} in
# nm, from the boundaries and boxes of one flat cell. Any other element that
# carries geometry (a path, a node or an instance) is refused, because
# skipping it would hide a shape from the ring test.
#
# In mode polygons the shapes keep their outlines, so that 45-degree edges
# survive. The dict then holds shapes, "layer/datatype" to a list of flat
# x y point lists in nm, and texts, a list of {string layer/texttype x y}.
proc layout::gds_read {path cell {mode rects}} {
    if {$mode ni {rects polygons}} {
        error "layout: unknown GDS reading mode '$mode' (known: rects, polygons)"
    }
    if {![file isfile $path]} {
        error "layout: no layout file $path"
    }
    set handle [open $path rb]
    set data [read $handle]
    close $handle

    set size [string length $data]
    set offset 0
    set nm_per_unit ""
    set current ""
    set found 0
    set ended 0
    set shapes [dict create]
    set texts {}
    set element ""
    while {$offset < $size} {
        if {$offset + 4 > $size} {
            error "layout: $path is cut short at byte $offset"
        }
        binary scan $data @${offset}Sucucu length type datatype
        if {$length < 4 || $length % 2 || $offset + $length > $size} {
            error "layout: $path has a bad record length $length at byte $offset"
        }
        set body [string range $data [expr {$offset + 4}] [expr {$offset + $length - 1}]]
        incr offset $length
        switch -- $type {
            3 {
                set nm_per_unit [expr {[gds_real [string range $body 8 15]] * 1e9}]
            }
            4 { set ended 1; break }
            6 {
                set current [string trimright $body "\0"]
                if {$current eq $cell} { set found 1 }
            }
            7 { set current "" }
            8 - 45 {
                if {$current eq $cell} { set element [dict create kind shape] }
            }
            12 {
                if {$current eq $cell && $mode eq "polygons"} { set element [dict create kind text] }
            }
            9 - 21 {
                if {$current eq $cell} {
                    set name [expr {$type == 9 ? "PATH" : "NODE"}]
                    error "layout: $cell in $path holds a $name element at byte [expr {$offset - $length}]; the check reads only boundaries and boxes"
                }
            }
            10 - 11 {
                if {$current eq $cell} {
                    error "layout: $cell in $path holds cell instances; the check reads flat cells"
                }
            }
            13 {
                if {$element ne ""} { binary scan $body Su value; dict set element layer $value }
            }
            14 - 46 {
                if {$element ne ""} { binary scan $body Su value; dict set element datatype $value }
            }
            16 {
                if {$element ne ""} { binary scan $body I* value; dict set element xy $value }
            }
            22 {
                if {$element ne ""} { binary scan $body Su value; dict set element datatype $value }
            }
            25 {
                if {$element ne ""} { dict set element string [string trimright $body "\0"] }
            }
            17 {
                if {$element ne ""} {
                    if {![dict exists $element layer] || ![dict exists $element datatype] || ![dict exists $element xy]} {
                        error "layout: $path has a [dict get $element kind] without layer or points in $cell"
                    }
                    set key [dict get $element layer]/[dict get $element datatype]
                    if {[dict get $element kind] eq "text"} {
                        if {![dict exists $element string]} {
                            error "layout: $path has a text without its string in $cell"
                        }
                        lappend texts [list [dict get $element string] $key {*}[lrange [dict get $element xy] 0 1]]
                    } elseif {$mode eq "polygons"} {
                        dict lappend shapes $key [polygon_points [dict get $element xy]]
                    } else {
                        foreach rect [polygon_rects [dict get $element xy]] {
                            dict lappend shapes $key $rect
                        }
                    }
                }
                set element ""
            }
            default {
                if {$type > 59} {
                    error "layout: $path has a record of unknown type $type at byte [expr {$offset - $length}]"
                }
            }
        }
    }
    if {!$ended} {
        error "layout: $path ends without ENDLIB"
    }
    if {$nm_per_unit eq "" || $nm_per_unit <= 0} {
        error "layout: $path has no UNITS record"
    }
    if {!$found} {
        error "layout: $path holds no cell $cell"
    }

    # Database units to nm
    if {$mode eq "polygons"} {
        set scaled [dict map {key polygons} $shapes {
            lmap polygon $polygons { lmap value $polygon {expr {round($value * $nm_per_unit)}} }
        }]
        set placed [lmap text $texts {
            lassign $text string key x y
            list $string $key [expr {round($x * $nm_per_unit)}] [expr {round($y * $nm_per_unit)}]
        }]
        return [dict create shapes $scaled texts $placed]
    }
    set scaled [dict create]
    dict for {key rects} $shapes {
        foreach rect $rects {
            set converted {}
            foreach value $rect { lappend converted [expr {round($value * $nm_per_unit)}] }
            dict lappend scaled $key $converted
        }
    }
    return $scaled
}
