* vco_core schematic

.include core_pair_n.spice
.include core_pair_p.spice

* Switched-capacitor unit. An on switch has its two shunts holding the
* capacitor plates at ground, because the series switch alone leaves them
* floating at the tank's common mode, where it is weak. An off switch has its
* plates pulled to the supply through the poly resistors.
.subckt bank_unit p n sel vdd vss side=25
XCP p a sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
XCN n b sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
XSW a gate b vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 m=20
XSA a gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5
XSB b gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5
XRA a selb vss sky130_fd_pr__res_xhigh_po_0p35 l=20
XRB b selb vss sky130_fd_pr__res_xhigh_po_0p35 l=20

* gate drivers
XIP1 selb sel vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
XIN1 selb sel vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
XIP2 gate selb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5
XIN2 gate selb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5
.ends

* Varactor: a junction on each side, coupled through MIM and biased from vctrl
.subckt varactor p n vctrl vss
XCP p kp sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCN n kn sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XDP vss kp sky130_fd_pr__diode_pw2nd_05v5 area=7056 perim=336
XDN vss kn sky130_fd_pr__diode_pw2nd_05v5 area=7056 perim=336
XRP kp vctrl vss sky130_fd_pr__res_high_po_1p41 l=4.3
XRN kn vctrl vss sky130_fd_pr__res_high_po_1p41 l=4.3
.ends

.subckt vco_core vdd vss outp outn vctrl band3 band2 band1 band0 ibias
* pairs
XP outp outn vdd vss core_pair_p
XN outp outn tail vss core_pair_n

* tail mirror, 1:100
XREF ibias ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5
XTAIL tail ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 m=100

* bank, unit k switched in by band[k-1]
XU1 outp outn band0 vdd vss bank_unit side=25.4
XU2 outp outn band1 vdd vss bank_unit side=24.9
XU3 outp outn band2 vdd vss bank_unit side=24.5
XU4 outp outn band3 vdd vss bank_unit side=23.95

* varactor
XV outp outn vctrl vss varactor
.ends
