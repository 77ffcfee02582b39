# End dummies of every finger row

# Takes the fingers and rows found by layout::fingers and returns a dict of
# missing_dummies, the rows with their transistor type (n, p, or empty for
# diffusion without a gate) and one report line for each row that holds a
# transistor. A row of two or more fingers must end in a dummy at each end. A
# row of one finger is a single device, which no end dummy can match to
# anything, so it asks for none.
proc layout::row_figures {found} {
    set fingers [dict get $found fingers]
    set rows [dict get $found rows]

    # Collect each row's fingers, left to right
    set members [dict create]
    set index 0
    foreach finger $fingers {
        dict lappend members [dict get $finger row] [list [dict get $finger x] $index]
        incr index
    }

    set missing 0
    set lines {}
    set typed {}
    set number 0
    foreach row $rows {
        set where [place [dict get $row box]]
        if {![dict exists $members $number]} {
            lappend typed [dict replace $row type ""]
            incr number
            continue
        }
        set row_fingers [lmap member [lsort -real -index 0 [dict get $members $number]] {lindex $fingers [lindex $member 1]}]
        incr number

        # Type the row by its transistors
        set types [lsort -unique [lmap finger $row_fingers {
            expr {[regexp {_nfet_} [dict get $finger model]] ? "n" : [regexp {_pfet_} [dict get $finger model]] ? "p" : "?"}
        }]]
        if {[llength $types] != 1 || $types eq "?"} {
            error "layout: row $where holds transistors of types [join $types {, }]; a row is all nfet or all pfet"
        }
        lappend typed [dict replace $row type $types]
        set count [llength $row_fingers]
        set name [expr {$types eq "n" ? "nfet" : "pfet"}]
        if {$count == 1} {
            lappend lines "row $where: 1 $name finger, a single device, no end dummy asked"
            continue
        }

        # An end finger is off when its gate is on its body, and tied when its
        # gate is on one of its own diffusions. Either may make it a dummy, and
        # every other finger is active.
        set flags {}
        foreach finger $row_fingers position [concat end [lrepeat [expr {$count - 2}] inner] end] {
            set body [dict get $finger body]
            set off [expr {$position eq "end" && $body ni {"" None} && [dict get $finger gate] eq $body}]
            set tied [expr {$position eq "end" && [dict get $finger gate] in [dict get $finger diffusion]}]
            lappend flags [list $off $tied]
        }
        set active {}
        foreach finger $row_fingers flag $flags {
            if {![lindex $flag 0] && ![lindex $flag 1]} { lappend active $finger }
        }
        if {[llength $active] == 0} {
            error "layout: row $where has $count fingers and none of them is active"
        }

        # A tied end finger is a dummy when its gate is on the one diffusion
        # net that every active finger shares, as in a pair. An off end finger
        # is always a dummy.
        set shared [shared_nets $active]
        set source [expr {[llength $shared] == 1 ? [lindex $shared 0] : ""}]
        set bare {}
        foreach side {left right} finger [list [lindex $row_fingers 0] [lindex $row_fingers end]] flag [list [lindex $flags 0] [lindex $flags end]] {
            lassign $flag off tied
            if {$off || ($tied && $source ne "" && [dict get $finger gate] eq $source)} { continue }
            lappend bare $side
            incr missing
        }
        set ends [expr {[llength $bare] == 0 ? "a dummy at both ends" : "no dummy at the [join $bare { and }] end[expr {[llength $bare] > 1 ? {s} : {}}]"}]
        lappend lines "row $where: $count $name fingers, $ends"
    }
    return [dict create missing_dummies $missing rows $typed lines $lines]
}
