# Layout check cases

set out $::env(NUMTANK_CASES)
set width 2.0
source [file join [file dirname [info script]] layout_gds.tcl]

proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# Draw one row of 2 um by 0.5 um fingers from letters and left gate edges (um)
proc draw_row {fingers kind cross} {
    global width
    if {$kind eq "n"} {
        set diff mvndiff
        set contact mvndc
    } else {
        set diff mvpdiff
        set contact mvpdc
    }
    set xs [lmap {letter x} $fingers {set x}]
    set left [expr {[tcl::mathfunc::min {*}$xs] - 0.37}]
    set right [expr {[tcl::mathfunc::max {*}$xs] + 0.87}]
    rect $diff $left 0 $right $width

    # Join the A gates on a poly bar above the row and the B gates below it
    foreach letter {A B} {
        set mine {}
        foreach {name x} $fingers { if {$name eq $letter} { lappend mine $x } }
        if {[llength $mine] == 0} { continue }
        set a [tcl::mathfunc::min {*}$mine]
        set b [expr {[tcl::mathfunc::max {*}$mine] + 0.5}]
        set y [expr {$letter eq "A" ? $width + 0.8 : -1.1}]
        rect poly $a $y $b [expr {$y + 0.3}]

        # Cross-couple by name: each bar takes the other device's drain label
        if {$cross} {
            box values [expr {($a + $b) / 2.0}]um [expr {$y + 0.15}]um [expr {($a + $b) / 2.0}]um [expr {$y + 0.15}]um
            label [expr {$letter eq "A" ? "db" : "da"}] c poly
        }
    }

    # Draw the gates; C stands alone, D ties to its outer strip and E to its inner one
    foreach {letter x} $fingers {
        set x1 [expr {$x + 0.5}]
        switch -- $letter {
            A { rect poly $x -0.13 $x1 [expr {$width + 1.1}] }
            B { rect poly $x -1.1 $x1 [expr {$width + 0.13}] }
            C { rect poly $x -0.13 $x1 [expr {$width + 0.13}] }
            D - E {
                rect poly $x -0.13 $x1 [expr {$width + 0.6}]
                rect pc [expr {$x + 0.165}] [expr {$width + 0.35}] [expr {$x + 0.335}] [expr {$width + 0.52}]
                set outer [expr {$x == [tcl::mathfunc::min {*}$xs]}]
                if {$letter eq "E"} { set outer [expr {!$outer}] }
                set s0 [expr {$outer ? $x - 0.27 : $x1 + 0.1}]
                rect $contact $s0 0.08 [expr {$s0 + 0.17}] [expr {$width - 0.08}]
                rect locali $s0 0 [expr {$s0 + 0.17}] [expr {$width + 0.6}]
                rect locali [expr {min($s0, $x + 0.165)}] [expr {$width + 0.27}] [expr {max($s0 + 0.17, $x + 0.335)}] [expr {$width + 0.6}]
            }
        }
    }

    # Contact and name every strip. A strip between two devices or at a row end
    # is s, one between two fingers of X or between X and a dummy is dX.
    set order [lsort -stride 2 -index 1 -real $fingers]
    set letters [lmap {letter x} $order {set letter}]
    set edges [lmap {letter x} $order {set x}]
    set count [llength $letters]
    for {set k 0} {$k <= $count} {incr k} {
        set before [expr {$k > 0 ? [lindex $letters $k-1] : ""}]
        set after [expr {$k < $count ? [lindex $letters $k] : ""}]
        set a [expr {$k > 0 ? [lindex $edges $k-1] + 0.5 : [lindex $edges 0] - 0.37}]
        set b [expr {$k < $count ? [lindex $edges $k] : [lindex $edges end] + 0.87}]
        set active [lsearch -all -inline -not -regexp [list $before $after] {^(D|E|)$}]
        if {[llength $active] == 0 || ([llength $active] == 2 && [lindex $active 0] ne [lindex $active 1])} {
            set name s
        } else {
            set name d[string tolower [lindex $active 0]]
        }
        set middle [expr {($a + $b) / 2.0}]
        rect $contact [expr {$middle - 0.085}] 0.08 [expr {$middle + 0.085}] [expr {$width - 0.08}]
        rect locali [expr {$middle - 0.085}] 0 [expr {$middle + 0.085}] $width
        box values ${middle}um 1um ${middle}um 1um
        label $name c locali
    }
}

# Draw a P+ ring, or an N+ ring in its N-well, inside the outer box x0 y0 x1 y1.
# Each skip entry names a side and the piece to leave out.
proc draw_ring {kind x0 y0 x1 y1 skip} {
    if {$kind eq "p"} {
        set tap mvpsd
        set contact mvpsc
    } else {
        set tap mvnsd
        set contact mvnsc
        rect nwell [expr {$x0 - 0.33}] [expr {$y0 - 0.33}] [expr {$x1 + 0.33}] [expr {$y1 + 0.33}]
    }
    set w 0.41
    set sides [list south [list $x0 $y0 $x1 [expr {$y0 + $w}]] \
        north [list $x0 [expr {$y1 - $w}] $x1 $y1] \
        west [list $x0 $y0 [expr {$x0 + $w}] $y1] \
        east [list [expr {$x1 - $w}] $y0 $x1 $y1]]
    foreach {side box} $sides {
        if {"$side all" in $skip} { continue }
        lassign $box a b c d
        rect $tap $a $b $c $d

        # Break the contact row by 0.6 um, keeping tap and metals
        if {"$side licon" in $skip} {
            set m [expr {($a + $c) / 2.0}]
            rect $contact [expr {$a + 0.12}] [expr {$b + 0.12}] [expr {$m - 0.3}] [expr {$d - 0.12}]
            rect $contact [expr {$m + 0.3}] [expr {$b + 0.12}] [expr {$c - 0.12}] [expr {$d - 0.12}]
        } else {
            rect $contact [expr {$a + 0.12}] [expr {$b + 0.12}] [expr {$c - 0.12}] [expr {$d - 0.12}]
        }
        rect locali $a $b $c $d

        # Cut a 0.5 um slot across metal 1 and its mcon row
        if {"$side met1" in $skip} {
            set m [expr {($b + $d) / 2.0}]
            foreach {p q} [list $b [expr {$m - 0.25}] [expr {$m + 0.25}] $d] {
                rect mcon [expr {$a + 0.12}] [expr {max($p, $b + 0.12)}] [expr {$c - 0.12}] [expr {min($q, $d - 0.12)}]
                rect metal1 $a $p $c $q
            }
        } else {
            rect mcon [expr {$a + 0.12}] [expr {$b + 0.12}] [expr {$c - 0.12}] [expr {$d - 0.12}]
            rect metal1 $a $b $c $d
        }
    }
}

# Draw a row in its ring and write it. The -cut windows (layer/datatype and um)
# are cleared in the written GDS, because Magic derives implants from the tap
# and cannot paint a tap without one.
proc write_case {name fingers args} {
    global out width
    set options [dict merge {-kind n -cross 0 -skip {} -paint {} -cut {} -extra {}} $args]
    cellname rename (UNNAMED) $name
    load $name
    draw_row $fingers [dict get $options -kind] [dict get $options -cross]
    set xs [lmap {letter x} $fingers {set x}]
    draw_ring [expr {[dict get $options -kind] eq "n" ? "p" : "n"}] \
        [expr {[tcl::mathfunc::min {*}$xs] - 1.8}] -2.0 [expr {[tcl::mathfunc::max {*}$xs] + 2.3}] [expr {$width + 2.0}] \
        [dict get $options -skip]
    foreach shape [dict get $options -paint] { rect {*}$shape }
    set path [file join $out $name.gds]
    gds write $path
    if {[llength [dict get $options -cut]] || [dict get $options -extra] ne ""} {
        layout_gds::edit $path $path $name [dict get $options -cut] [dict get $options -extra]
    }
    cellname rename $name done_$name
    load (UNNAMED)
    puts "case $name"
}

# Draw the rows, gate left edges one pitch (1 um) apart unless moved
set abba {D 0 A 1 B 2 B 3 A 4 D 5}
write_case abba $abba
write_case moved {D 0 A 1 B 2 B 3 A 5 D 6}
write_case nudged {D 0 A 1 B 2 B 3 A 4.015 D 5}
write_case right_bare {D 0 A 1 B 2 B 3 A 4}
write_case bare {A 1 B 2 B 3 A 4}
write_case three_devices {D 0 A 1 B 2 B 3 A 4 C 5 D 6}
write_case drain_tied {D 0 A 1 B 2 B 3 A 4 E 5}

# Shrink the A finger at 4 um from the top by 0.5 um and by 5 nm
write_case shrunk $abba -cut {65/20 {4 1.5 4.5 2.5}}
write_case shrunk_5nm $abba -cut {65/20 {4 1.995 4.5 2.5}}

# Cross-couple the exact row, then delete its right dummy's gate and contact
write_case cross $abba -cross 1
write_case dummy_gone $abba -cross 1 -cut {66/20 {5 -1 5.5 3} 66/44 {5 2.2 5.5 3} 95/20 {4.8 2.1 5.7 3}}

# Break the P+ ring around the exact row (outer box -1.8 -2.0 7.3 4.0 um)
write_case ring_met1_gap $abba -skip {{east met1}}
write_case ring_licon_gap $abba -skip {{north licon}}
write_case ring_side $abba -skip {{west all}}

# Cut the P+ implant across the north side, by 1 um and by 10 nm, and from its outer half only
write_case psdm_cut $abba -cut {94/20 {2.5 3.3 3.5 4.5}}
write_case psdm_slot $abba -cut {94/20 {2.995 3.3 3.005 4.5}}
write_case psdm_notch $abba -cut {94/20 {2.5 3.8 3.5 4.5}}

# Keep the P+ implant only within 1 um of the ring's corners
write_case psdm_corners $abba -cut {94/20 {-0.8 3.3 6.3 4.5} 94/20 {-0.8 -2.5 6.3 -1.3} 94/20 {-2.5 -1.0 -1.0 3.0} 94/20 {6.5 -1.0 8.0 3.0}}

# Lay an N-well across the west side of the P+ ring
write_case ptap_in_well $abba -paint {{nwell -2.3 0.5 -1.1 1.5}}

# Draw the west side of the ring as paths (nm), over the ring without it
set paths {}
foreach {layer datatype} {65 44 94 20 67 20 68 20} {
    append paths [layout_gds::path $layer $datatype 410 {-1595 -2000 -1595 4000}]
}
write_case ring_path $abba -skip {{west all}} -extra $paths
write_case ring_node $abba -extra [layout_gds::node 65 0 {-1595 -2000 -1595 4000}]

# Draw an N+ ring in its N-well around a PMOS row, then cut its implant and well
write_case n_ring $abba -kind p
write_case nsdm_cut $abba -kind p -cut {93/44 {2.5 -2.5 3.5 -1.3}}
write_case nwell_slot $abba -kind p -cut {64/20 {-2.5 0.5 -1.2 1.5}}

# Clear the tap and its contacts from all four sides of the N+ ring
set sides {{-2.1 -2.3 7.6 -1.59} {-2.1 3.59 7.6 4.3} {-2.1 -2.3 -1.39 4.3} {6.89 -2.3 7.6 4.3}}
write_case n_ring_gone $abba -kind p -cut [concat {*}[lmap side $sides {list 65/44 $side 66/44 $side}]]

# Trim the N-well to the ring's outer edge, then 5 nm inside it
proc frame {x0 y0 x1 y1} {
    return [list 64/20 [list -4 -4 $x0 6] 64/20 [list $x1 -4 10 6] 64/20 [list -4 -4 10 $y0] 64/20 [list -4 $y1 10 6]]
}
write_case nwell_flush $abba -kind p -cut [frame -1.8 -2.0 7.3 4.0]
write_case nwell_pulled $abba -kind p -cut [frame -1.795 -1.995 7.295 3.995]
