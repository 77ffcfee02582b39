* varactor_bank schematic

.include varactor_unit.spice

* one unit on each tank node
.subckt varactor_bank outp outn vctrl vss
XP outp vctrl vss varactor_unit
XN outn vctrl vss varactor_unit
.ends
