# Kvco bench post script

source [file join [file dirname [file normalize [info script]]] tuning.tcl]

proc kvco_main {} {
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        error "kvco: SIGNOFF_DIR is not set"
    }
    set folder $::env(SIGNOFF_DIR)

    # Measure every point, sub-band n at 2n (below mid) and 2n + 1 (above)
    set slopes {}
    for {set band 0} {$band < 5} {incr band} {
        set pair {}
        foreach point [list [expr {2 * $band}] [expr {2 * $band + 1}]] {
            lappend pair [lindex [tuning::settled_point $folder $point] 2]
        }
        lappend slopes [tuning::kvco {*}$pair 0.2]
        puts [format "sub-band %d: %.2f and %.2f MHz 0.1 V below and above mid-control" $band \
            [expr {[lindex $pair 0] / 1e6}] [expr {[lindex $pair 1] / 1e6}]]
    }

    # Print the figures only once every sub-band has been measured
    foreach slope $slopes { puts [format "kvco_mhz_per_v = %.3f" $slope] }
}

if {[catch kvco_main message]} {
    puts stderr $message
    exit 1
}
