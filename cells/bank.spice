* bank schematic

.include switch_unit_1.spice
.include switch_unit_2.spice
.include switch_unit_3.spice
.include switch_unit_4.spice

* Unit k is switched in by band[k-1]. The layout stacks unit 1 at the bottom
* and unit 4 at the top.
.subckt bank outp outn band3 band2 band1 band0 vdd vss
XU1 outp outn band0 vdd vss switch_unit_1
XU2 outp outn band1 vdd vss switch_unit_2
XU3 outp outn band2 vdd vss switch_unit_3
XU4 outp outn band3 vdd vss switch_unit_4
.ends
