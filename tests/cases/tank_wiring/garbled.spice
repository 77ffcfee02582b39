* wiring case with a garbled value, hand-written
.subckt garbled outp outn vss
C1 outp outn ten
.ends
