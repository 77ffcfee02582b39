# Mutated copies of the pair cells

source [file join [file dirname [info script]] layout_gds.tcl]

# Bounding box in um of the tap under one implant
proc tap_box {shapes implant} {
    set xs {}
    set ys {}
    foreach rect [layout::clip [dict get $shapes 65/44] [dict get $shapes $implant]] {
        lassign $rect x0 y0 x1 y1
        lappend xs $x0 $x1
        lappend ys $y0 $y1
    }
    return [lmap value [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]] {
        expr {$value / 1000.0}
    }]
}

# Windows across one side of a ring box, 2 um long at its middle, or the
# whole side but 1 um at each corner
proc across {box side {span middle}} {
    lassign $box x0 y0 x1 y1
    if {$span eq "middle"} {
        set a [expr {($x0 + $x1) / 2.0 - 1}]
        set b [expr {($x0 + $x1) / 2.0 + 1}]
        set c [expr {($y0 + $y1) / 2.0 - 1}]
        set d [expr {($y0 + $y1) / 2.0 + 1}]
    } else {
        set a [expr {$x0 + 1}]
        set b [expr {$x1 - 1}]
        set c [expr {$y0 + 1}]
        set d [expr {$y1 - 1}]
    }
    switch -- $side {
        north { return [list $a [expr {$y1 - 0.7}] $b [expr {$y1 + 0.3}]] }
        south { return [list $a [expr {$y0 - 0.3}] $b [expr {$y0 + 0.7}]] }
        west { return [list [expr {$x0 - 0.3}] $c [expr {$x0 + 0.7}] $d] }
        east { return [list [expr {$x1 - 0.7}] $c [expr {$x1 + 0.3}] $d] }
    }
}

# Four windows that clear a layer outside the box x0 y0 x1 y1
proc outside {key x0 y0 x1 y1} {
    return [list $key [list -100 -100 $x0 100] $key [list $x1 -100 200 100] \
        $key [list -100 -100 200 $y0] $key [list -100 $y1 200 100]]
}

# Gate rectangles in um, left to right
proc gates {shapes} {
    set gates {}
    foreach rect [lsort -integer -index 0 [dict get $shapes 66/20]] {
        lappend gates [lmap value $rect {expr {$value / 1000.0}}]
    }
    return $gates
}

# Writes each mutant as NAME/CELL.gds under folder, from the cells in source;
# returns a list of mutant name and cell
proc write_mutants {source folder} {
    foreach cell {pair_n pair_p core_pair_n core_pair_p} {
        set shapes($cell) [layout::gds_read [file join $source $cell.gds] $cell]
        set pbox($cell) [tap_box $shapes($cell) 94/20]
    }
    foreach cell {pair_p core_pair_p} {
        set nbox($cell) [tap_box $shapes($cell) 93/44]
    }

    # Cut the P+ and N+ implants across one ring side
    set mutants [list \
        psdm_north pair_n [list 94/20 [across $pbox(pair_n) north]] \
        psdm_outer core_pair_p [list 94/20 [across $pbox(core_pair_p) north]] \
        psdm_south pair_p [list 94/20 [across $pbox(pair_p) south]] \
        nsdm_south core_pair_p [list 93/44 [across $nbox(core_pair_p) south]]]

    # Slot the N-well under the N+ ring, and pull it back 0.1 um inside the ring
    lappend mutants \
        nwell_west pair_p [list 64/20 [across $nbox(pair_p) west]] \
        nwell_south core_pair_p [list 64/20 [across $nbox(core_pair_p) south]]
    lassign $nbox(pair_p) x0 y0 x1 y1
    lappend mutants nwell_pulled pair_p [outside 64/20 [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}]]

    # Keep the P+ implant only within 1 um of the ring's corners
    set cuts {}
    foreach side {north south west east} {
        lappend cuts 94/20 [across $pbox(pair_n) $side corners]
    }
    lappend mutants psdm_corners pair_n $cuts

    # Shrink the first A finger by 1 um from the top, and delete the right dummy's gate
    lassign [lindex [gates $shapes(pair_n)] 1] g0 - g1 -
    lappend mutants shrunk pair_n [list 65/20 [list $g0 14.0 $g1 15.5]]
    lassign [lindex [gates $shapes(pair_n)] end] g0 - g1 -
    lappend mutants dummy_gone pair_n [list 66/20 [list $g0 -1 $g1 16] \
        66/44 [list $g0 15.1 $g1 16] 95/20 [list [expr {$g0 - 0.1}] 15.1 [expr {$g1 + 0.1}] 16]]

    set written {}
    foreach {name cell cuts} $mutants {
        file mkdir [file join $folder $name]
        layout_gds::edit [file join $source $cell.gds] [file join $folder $name $cell.gds] $cell $cuts
        lappend written $name $cell
    }
    return $written
}
