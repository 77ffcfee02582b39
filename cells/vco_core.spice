* vco_core schematic

.include core_pair_n.spice
.include core_pair_p.spice
.include bank.spice
.include varactor_bank.spice
.include tail_mirror.spice

.subckt vco_core vdd vss outp outn vctrl band3 band2 band1 band0 ibias
* pairs
XP outp outn vdd vss core_pair_p
XN outp outn tail vss core_pair_n

* tail mirror, 1:100
XM ibias tail vss tail_mirror

* bank, unit k switched in by band[k-1]
XB outp outn band3 band2 band1 band0 vdd vss bank

* varactor
XV outp outn vctrl vss varactor_bank
.ends
