# Number and grid check

# Refuses, in the order given, a value that is not a number or lies off the
# grid, naming it as "what name".
proc numtank::grid_check {what pairs} {
    variable rule
    foreach {name value} $pairs {
        if {![string is double -strict $value]} {
            fail "$what $name '$value' is not a number"
        }
        if {abs([snap $value] - $value) > 1e-9} {
            fail "$what $name $value um must lie on the [dict get $rule grid] um grid"
        }
    }
}
