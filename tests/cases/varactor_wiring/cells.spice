* Wiring case for the varactor post, the unit's capacitors as a run writes them

* switch_unit_1, whose capacitor the varactor post leaves alone
.subckt switch_unit_1 outp outn sel vdd vss
Cw0 a b 42f
.ends switch_unit_1

* varactor_unit: 900 fF behind the MIM, 1900 fF across it and 20 fF across the unit, with one
* capacitor between the grounds, a continuation line and capital letters
.subckt varactor_unit out vctrl vss
Cw0 k out 1.9p
Cw1 k vctrl 1e-13
Cw2 vss k 800fF
Cw3 out vctrl
+ 5f
CW4 OUT VSS 1.5E-14
Cw5 vctrl vss 8.85457e-15 ; between two AC grounds
.ends varactor_unit
