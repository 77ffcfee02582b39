# Device kind lookup

proc numtank::device {kind} {
    variable kinds
    if {![dict exists $kinds $kind]} {
        fail "unknown device kind '$kind' (known: [join [dict keys $kinds] {, }])"
    }
    return [dict get $kinds $kind]
}
