# Option reading

# Returns defaults with the name and value pairs of arguments laid over them,
# refusing an odd count or a name that defaults does not hold.
proc numtank::options {what defaults arguments} {
    if {[llength $arguments] % 2} {
        fail "$what option '[lindex $arguments end]' has no value"
    }
    foreach {name value} $arguments {
        if {![dict exists $defaults $name]} {
            fail "unknown $what option '$name' (known: [join [dict keys $defaults] {, }])"
        }
        dict set defaults $name $value
    }
    return $defaults
}
