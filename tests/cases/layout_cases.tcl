# Layout check cases

# Every case is drawn here with plain box and paint, without numtank, so the
# check is tested against hand-placed geometry. Fingers are 2 um wide and
# 0.5 um long. A gates join on a poly bar above the row, B gates on one below,
# and a C gate stands alone. A dummy D has its gate tied on li to its outer
# strip, which is the source, and a dummy E to its inner strip, a drain.
# Strips are contacted and named by a label on li: s between two devices or at a row end, dX
# between two fingers of X, and dX next to a dummy beside X.

set out $::env(NUMTANK_CASES)
set width 2.0

proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# Fingers: a list of letter and left gate edge in um
proc draw_row {fingers} {
    global width
    set xs [lmap {letter x} $fingers {set x}]
    set left [expr {[tcl::mathfunc::min {*}$xs] - 0.37}]
    set right [expr {[tcl::mathfunc::max {*}$xs] + 0.87}]
    rect mvndiff $left 0 $right $width
    foreach letter {A B} {
        set mine {}
        foreach {name x} $fingers { if {$name eq $letter} { lappend mine $x } }
        if {[llength $mine] == 0} { continue }
        set a [tcl::mathfunc::min {*}$mine]
        set b [expr {[tcl::mathfunc::max {*}$mine] + 0.5}]
        if {$letter eq "A"} {
            rect poly $a [expr {$width + 0.8}] $b [expr {$width + 1.1}]
        } else {
            rect poly $a -1.1 $b -0.8
        }
    }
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
                rect mvndc $s0 0.08 [expr {$s0 + 0.17}] [expr {$width - 0.08}]
                rect locali $s0 0 [expr {$s0 + 0.17}] [expr {$width + 0.6}]
                rect locali [expr {min($s0, $x + 0.165)}] [expr {$width + 0.27}] [expr {max($s0 + 0.17, $x + 0.335)}] [expr {$width + 0.6}]
            }
        }
    }

    # Strip names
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
        rect mvndc [expr {$middle - 0.085}] 0.08 [expr {$middle + 0.085}] [expr {$width - 0.08}]
        rect locali [expr {$middle - 0.085}] 0 [expr {$middle + 0.085}] $width
        box values ${middle}um 1um ${middle}um 1um
        label $name c locali
    }
}

# P+ ring with outer box x0 y0 x1 y1; skip names pieces to leave out
proc draw_ring {x0 y0 x1 y1 {skip {}}} {
    set w 0.41
    set sides [list south [list $x0 $y0 $x1 [expr {$y0 + $w}]] \
        north [list $x0 [expr {$y1 - $w}] $x1 $y1] \
        west [list $x0 $y0 [expr {$x0 + $w}] $y1] \
        east [list [expr {$x1 - $w}] $y0 $x1 $y1]]
    foreach {side box} $sides {
        if {"$side all" in $skip} { continue }
        lassign $box a b c d
        rect mvpsd $a $b $c $d
        if {"$side licon" in $skip} {
            # a 0.6 um break in the contact row, tap and metals kept
            set m [expr {($a + $c) / 2.0}]
            rect mvpsc [expr {$a + 0.12}] [expr {$b + 0.12}] [expr {$m - 0.3}] [expr {$d - 0.12}]
            rect mvpsc [expr {$m + 0.3}] [expr {$b + 0.12}] [expr {$c - 0.12}] [expr {$d - 0.12}]
        } else {
            rect mvpsc [expr {$a + 0.12}] [expr {$b + 0.12}] [expr {$c - 0.12}] [expr {$d - 0.12}]
        }
        rect locali $a $b $c $d
        if {"$side met1" in $skip} {
            # a 0.5 um slot across metal 1 and its mcon row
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

proc write_case {name fingers {skip {}}} {
    global out width
    cellname rename (UNNAMED) $name
    load $name
    draw_row $fingers
    set xs [lmap {letter x} $fingers {set x}]
    draw_ring [expr {[tcl::mathfunc::min {*}$xs] - 1.8}] -2.0 [expr {[tcl::mathfunc::max {*}$xs] + 2.3}] [expr {$width + 2.0}] $skip
    gds write [file join $out $name.gds]
    cellname rename $name done_$name
    load (UNNAMED)
}

# Row cases: gate left edges one pitch (1 um) apart unless moved
write_case abba {D 0 A 1 B 2 B 3 A 4 D 5}
write_case moved {D 0 A 1 B 2 B 3 A 5 D 6}
write_case nudged {D 0 A 1 B 2 B 3 A 4.015 D 5}
write_case right_bare {D 0 A 1 B 2 B 3 A 4}
write_case bare {A 1 B 2 B 3 A 4}
write_case three_devices {D 0 A 1 B 2 B 3 A 4 C 5 D 6}
write_case drain_tied {D 0 A 1 B 2 B 3 A 4 E 5}

# Ring cases around the exact row
write_case ring_met1_gap {D 0 A 1 B 2 B 3 A 4 D 5} {{east met1}}
write_case ring_licon_gap {D 0 A 1 B 2 B 3 A 4 D 5} {{north licon}}
write_case ring_side {D 0 A 1 B 2 B 3 A 4 D 5} {{west all}}
