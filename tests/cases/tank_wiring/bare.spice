* wiring case without capacitors, hand-written
.subckt bare outp outn vss
R1 outp outn 1k
.ends
