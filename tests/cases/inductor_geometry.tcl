# Inductor bench geometries

# The two coils of the sweep that the bench tests name, as the sweep table
# gives them
set spiral_sweep {
    spiral_ref {style plain     turns 3.5 radius 150 width 15 spacing 2 shunt 0}
    spiral_vco {style symmetric turns 3   radius 205 width 25 spacing 2 shunt 1}
}
