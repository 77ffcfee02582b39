package ifneeded numtank 0.1 [list source [file join $dir numtank.tcl]]
