* spiral recognition case with a garbled parameter, hand-written
.subckt spiral_ref p n ct
XL p n ct spiral_coil symmetric=0 turns=3.5 radius=wide width=15 spacing=2 shunt=0
.ends
