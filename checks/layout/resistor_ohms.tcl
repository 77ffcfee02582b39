# Resistor network solve

namespace eval layout {}

# Returns the voltage that 1 A into node from raises over node 0 in a network
# of resistors, each {a b ohms}, from an ngspice operating point written to
# deck. what names the network in an error, after the prefix. Given sources,
# each {node amperes}, it drives all of them at once and returns the sum of
# amperes times volts over them, the network's loss for that drive.
proc layout::resistor_ohms {deck title resistors prefix what {sources {{from 1}}}} {
    set handle [open $deck w]
    puts $handle "* $title"
    set index 0
    foreach resistor $resistors {
        lassign $resistor a b ohms
        puts $handle "R[incr index] $a $b $ohms"
    }
    set index 0
    foreach source $sources {
        lassign $source node amperes
        puts $handle "I[incr index] 0 $node $amperes"
    }
    puts $handle ".control"
    puts $handle "set num_threads=1"
    puts $handle "op"
    foreach source $sources {
        puts $handle "print v([lindex $source 0])"
    }
    puts $handle ".endc"
    puts $handle ".end"
    close $handle
    if {[catch {exec ngspice -b $deck 2>@1} output]} {
        error "${prefix}ngspice failed on $what: [lindex [split [string trim $output] \n] end]"
    }
    set sum 0.0
    foreach source $sources {
        lassign $source node amperes
        if {![regexp -line "^v\\([string map {. \\.} $node]\\) = (\\S+)\$" $output - volts] \
                || ![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $volts]} {
            error "${prefix}ngspice printed no v($node) for $what"
        }
        set sum [expr {$sum + $amperes * $volts}]
    }
    return $sum
}
