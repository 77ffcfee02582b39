# Spiral sweep geometries

# One entry a coil cell: style, turns, outer radius across the flats, width and
# spacing in um, and the metal4 shunt. spiral_ref is the referenced 3.5-turn
# coil and spiral_vco the VCO's coil, 410 um across with its shunt.
set spiral_sweep {
    spiral_ref        {style plain     turns 3.5 radius 150 width 15 spacing 2 shunt 0}
    spiral_vco        {style symmetric turns 3   radius 205 width 25 spacing 2 shunt 1}
    spiral_plain_t15  {style plain     turns 1.5 radius 100 width 10 spacing 2 shunt 0}
    spiral_plain_t25  {style plain     turns 2.5 radius 150 width 15 spacing 2 shunt 0}
    spiral_plain_t45  {style plain     turns 4.5 radius 150 width 10 spacing 2 shunt 0}
    spiral_plain_r200 {style plain     turns 3.5 radius 200 width 15 spacing 2 shunt 0}
    spiral_plain_w8   {style plain     turns 3.5 radius 150 width 8  spacing 2 shunt 0}
    spiral_plain_s4   {style plain     turns 3.5 radius 150 width 15 spacing 4 shunt 0}
    spiral_sym_t2     {style symmetric turns 2   radius 150 width 15 spacing 2 shunt 0}
    spiral_sym_t4     {style symmetric turns 4   radius 205 width 15 spacing 2 shunt 0}
    spiral_sym_s5     {style symmetric turns 3   radius 205 width 25 spacing 5 shunt 0}
    spiral_sym_r250   {style symmetric turns 3   radius 250 width 20 spacing 2 shunt 1}
}
