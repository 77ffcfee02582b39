# Manufacturing grid

proc numtank::snap {value} {
    variable rule
    set grid [dict get $rule grid]
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}
