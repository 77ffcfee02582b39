* wiring case cell a, hand-written
.subckt cell_a outp outn vss
C1 outp outn 4f
C2 outp vss 60f
.ends
