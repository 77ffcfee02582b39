# Coil GDS reader

# GDSII eight-byte real: sign, excess-64 base-16 exponent, 56-bit mantissa
proc spiral_gds_real {bytes} {
    binary scan $bytes cu1cu* first rest
    set mantissa 0.0
    set scale [expr {1.0 / 256.0}]
    foreach byte $rest {
        set mantissa [expr {$mantissa + $byte * $scale}]
        set scale [expr {$scale / 256.0}]
    }
    set sign [expr {$first & 0x80 ? -1 : 1}]
    return [expr {$sign * $mantissa * pow(16.0, ($first & 0x7f) - 64)}]
}

# Returns a dict with the boundaries of one flat cell, "layer/datatype" to a
# list of polygons each given as {x y ...} in um, and its texts as
# {string layer/datatype x y}. A path, a box or an instance in the cell is
# refused, because the measurements would miss its metal.
proc spiral_gds_read {path cell} {
    if {![file isfile $path]} {
        error "no layout file $path"
    }
    set handle [open $path rb]
    set data [read $handle]
    close $handle

    set size [string length $data]
    set offset 0
    set um ""
    set current ""
    set found 0
    set ended 0
    set element ""
    set shapes [dict create]
    set texts {}
    while {$offset < $size} {
        if {$offset + 4 > $size} {
            error "$path is cut short at byte $offset"
        }
        binary scan $data @${offset}Sucu length type
        if {$length < 4 || $length % 2 || $offset + $length > $size} {
            error "$path has a bad record length $length at byte $offset"
        }
        set body [string range $data [expr {$offset + 4}] [expr {$offset + $length - 1}]]
        incr offset $length
        switch -- $type {
            3 { set um [expr {[spiral_gds_real [string range $body 8 15]] * 1e6}] }
            4 { set ended 1; break }
            6 {
                set current [string trimright $body "\0"]
                if {$current eq $cell} { set found 1 }
            }
            7 { set current "" }
            8 { if {$current eq $cell} { set element [dict create kind boundary] } }
            12 { if {$current eq $cell} { set element [dict create kind text] } }
            9 - 10 - 11 - 45 {
                if {$current eq $cell} {
                    error "$cell in $path holds a record of type $type, which this reader does not measure"
                }
            }
            13 { if {$element ne ""} { binary scan $body Su value; dict set element layer $value } }
            14 - 22 { if {$element ne ""} { binary scan $body Su value; dict set element datatype $value } }
            16 { if {$element ne ""} { binary scan $body I* value; dict set element xy $value } }
            25 { if {$element ne ""} { dict set element string [string trimright $body "\0"] } }
            17 {
                if {$element ne ""} {
                    foreach key {layer datatype xy} {
                        if {![dict exists $element $key]} {
                            error "$path has a [dict get $element kind] without $key in $cell"
                        }
                    }
                    set key [dict get $element layer]/[dict get $element datatype]
                    set points [lmap value [dict get $element xy] {expr {$value * $um}}]
                    if {[dict get $element kind] eq "boundary"} {
                        dict lappend shapes $key [lrange $points 0 end-2]
                    } else {
                        lappend texts [list [dict get $element string] $key {*}[lrange $points 0 1]]
                    }
                }
                set element ""
            }
        }
    }
    if {!$ended || $um eq ""} {
        error "$path ends without ENDLIB or has no UNITS"
    }
    if {!$found} {
        error "$path holds no cell $cell"
    }
    return [dict create shapes $shapes texts $texts]
}
