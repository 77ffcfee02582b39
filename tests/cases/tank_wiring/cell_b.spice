* wiring case cell b, hand-written
.subckt cell_b outp outn vss
C1 outn vss 80f
C2 outp vss 20f
.ends
