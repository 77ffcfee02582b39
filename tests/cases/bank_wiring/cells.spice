* Wiring case for the switch post, the four units as a run writes them

* switch_unit_1, one capacitor across the plates
.subckt switch_unit_1 outp outn sel vdd vss
XCP outp a sky130_fd_pr__cap_mim_m3_1 w=25.4 l=25.4
XCN outn b sky130_fd_pr__cap_mim_m3_1 w=25.4 l=25.4
Cw0 a b 42f
.ends switch_unit_1

* switch_unit_2, plate a to ground only, in farads
.subckt switch_unit_2 outp outn sel vdd vss
Cw0 a vss 2.6e-14
Cw1 vdd vss 12.65fF
.ends switch_unit_2

* switch_unit_3, plate b to the simulator's ground only, in picofarads
.subckt switch_unit_3 outp outn sel vdd vss
Cw0 0 b 0.026p
.ends switch_unit_3

* switch_unit_4, rc pieces of the plates, a continuation line and capital letters
.subckt switch_unit_4 outp outn sel vdd vss
Rw0 a a__1 2.5
Cw0 a__1 b__2
+ 21F
Cw1 a__3 b 21e-15
CW2 A OUTP 56.5F
Cw3 gate__1 a 20f ; a comment after the value
.ends switch_unit_4
