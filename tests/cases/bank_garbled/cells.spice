* Garbled wiring case, switch_unit_2's capacitor value broken

.subckt switch_unit_1 outp outn sel vdd vss
Cw0 a b 42f
.ends switch_unit_1

.subckt switch_unit_2 outp outn sel vdd vss
Cw0 a vss 2.6e-1x4
.ends switch_unit_2

.subckt switch_unit_3 outp outn sel vdd vss
Cw0 0 b 0.026p
.ends switch_unit_3

.subckt switch_unit_4 outp outn sel vdd vss
Cw0 a b 42f
.ends switch_unit_4
