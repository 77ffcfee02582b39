* wiring case core, hand-written
.subckt core outp outn vss
C1 outp outn 10f
C2 outp vss 100f
C3 outn vss 1.2e-13
C4 outp x1_n 0.02p
Cw5 vss other 5f
.ends
