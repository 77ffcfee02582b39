* spiral recognition case without a coil instance, hand-written
.subckt spiral_ref p n ct
R1 p n 1
.ends
