# Resistor network solve

namespace eval layout {}

# Returns the voltage that 1 A into node from raises over node 0 in a network
# of resistors, each {a b ohms}, from an ngspice operating point written to
# deck. what names the network in an error, after the prefix.
proc layout::resistor_ohms {deck title resistors prefix what} {
    set handle [open $deck w]
    puts $handle "* $title"
    set index 0
    foreach resistor $resistors {
        lassign $resistor a b ohms
        puts $handle "R[incr index] $a $b $ohms"
    }
    puts $handle "I1 0 from 1"
    puts $handle ".control"
    puts $handle "set num_threads=1"
    puts $handle "op"
    puts $handle "print v(from)"
    puts $handle ".endc"
    puts $handle ".end"
    close $handle
    if {[catch {exec ngspice -b $deck 2>@1} output]} {
        error "${prefix}ngspice failed on $what: [lindex [split [string trim $output] \n] end]"
    }
    if {![regexp -line {^v\(from\) = (\S+)$} $output - ohms] \
            || ![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $ohms]} {
        error "${prefix}ngspice printed no v(from) for $what"
    }
    return $ohms
}
