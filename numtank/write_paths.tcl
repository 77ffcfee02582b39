# Paths file writer

# Writes the paths that checks/path_resistance.tcl measures, each a dict of
# window, from, to and layers in um, under one budget in ohms
proc numtank::write_paths {file budget paths} {
    if {![string is double -strict $budget] || $budget <= 0} {
        fail "path budget '$budget' is not a positive number of ohms"
    }
    file mkdir [file dirname $file]
    set handle [open $file w]
    puts $handle "# Written by the cell's build script"
    dict for {name spec} $paths {
        foreach key {window from to layers} {
            if {![dict exists $spec $key]} {
                close $handle
                fail "path $name has no $key"
            }
        }
        puts $handle "path $name $budget"
        foreach key {window from to layers step} {
            if {[dict exists $spec $key]} {
                puts $handle "$key [dict get $spec $key]"
            }
        }
    }
    close $handle
}
