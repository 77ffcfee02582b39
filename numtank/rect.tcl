# Painted rectangle

proc numtank::rect {layer x0 y0 x1 y1} {
    set xa [snap [expr {min($x0, $x1)}]]
    set xb [snap [expr {max($x0, $x1)}]]
    set ya [snap [expr {min($y0, $y1)}]]
    set yb [snap [expr {max($y0, $y1)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}
