# Stand-in coil tools

# Acts as one of the inductor bench's tools, printing figures from a values
# file: a dict of cell name to {l_library L r_library R l_sum L r_magic R}.
# The role comes first, then the values file, then what the bench passes. A
# value of fail makes that tool fail for that cell.
lassign $argv role path
set arguments [lrange $argv 2 end]
set handle [open $path r]
set values [read $handle]
close $handle

# Gives one value of a cell, or fails as the tool would
proc value {values cell key} {
    if {![dict exists $values $cell $key] || [dict get $values $cell $key] eq "fail"} {
        puts stderr "stub: no $key for $cell"
        exit 1
    }
    return [dict get $values $cell $key]
}

switch -- $role {
    model {
        set cell [dict get $arguments -name]
        puts "wrote [dict get $arguments -output]"
        puts "l_nh = [value $values $cell l_library]"
        puts "r_dc_ohm = [value $values $cell r_library]"
    }
    segments {
        lassign $arguments gds cell
        value $values $cell l_sum
        puts "# stub $cell"
        puts "metal5 0 0 100 0 10"
    }
    greenhouse {
        set handle [open [lindex $arguments 0] r]
        regexp {# stub (\S+)} [read $handle] - cell
        close $handle
        puts "l_nh = [value $values $cell l_sum]"
    }
    resistance {
        lassign $arguments gds cell
        puts "r_magic_ohm = [value $values $cell r_magic]"
    }
    default {
        puts stderr "stub: unknown role $role"
        exit 2
    }
}
