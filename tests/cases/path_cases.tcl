# Path resistance cases

set out $::env(NUMTANK_PATHS)
lappend auto_path [file join [file dirname [info script]] .. .. numtank]
package require numtank

proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# Start a new cell, draw it and write its GDS
proc case {name body} {
    global out
    load $name
    uplevel #0 $body
    gds write [file join $out $name.gds]
}

# A 100 by 3 um metal 4 strip
case strip {
    rect metal4 0 0 100 3
}

# The same strip with a 0.5 um gap at its middle
case broken {
    rect metal4 0 0 49.75 3
    rect metal4 50.25 0 100 3
}

# A metal 4 strip that meets a metal 5 strip over a 4 by 3 um via4 field
case via {
    rect metal4 0 0 52 3
    rect metal5 48 0 100 3
    rect via4 48.5 0.5 51.5 2.5
}

# Metal 4 and metal 5 over the whole strip, joined along it
case stacked {
    rect metal4 0 0 100 3
    rect metal5 0 0 100 3
    rect via4 0.5 0.5 99.5 2.5
}

# A MIM whose bottom plate reaches metal 4 only through its top plate
case mim {
    numtank::mim_cap 10 0 0
}
