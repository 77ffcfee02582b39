* vco_core schematic

.include pair_n.spice
.include pair_p.spice

* Switched-capacitor unit: MIM from each tank node to the switch, which the
* gate driver closes; bias resistors pull both switch nodes to the driver's
* complement so an open switch is reverse biased
.subckt bank_unit p n sel vdd vss
XCP p a sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCN n b sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XSW a gate b vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5
XRA a selb vss sky130_fd_pr__res_xhigh_po_0p35 l=20
XRB b selb vss sky130_fd_pr__res_xhigh_po_0p35 l=20
XIP1 selb sel vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
XIN1 selb sel vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XIP2 gate selb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
XIN2 gate selb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
.ends

* Varactor: junction on each side, coupled by MIM and biased from vctrl
.subckt varactor p n vctrl vss
XCP p kp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCN n kn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XDP vss kp sky130_fd_pr__diode_pw2nd_05v5 area=3000 perim=400
XDN vss kn sky130_fd_pr__diode_pw2nd_05v5 area=3000 perim=400
XRP kp vctrl vss sky130_fd_pr__res_xhigh_po_0p35 l=20
XRN kn vctrl vss sky130_fd_pr__res_xhigh_po_0p35 l=20
.ends

.subckt vco_core vdd vss outp outn vctrl band3 band2 band1 band0 ibias
* pairs
XP outp outn vdd vss pair_p
XN outp outn tail vss pair_n
* tail mirror, 1:100
XREF ibias ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1
XTAIL tail ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 m=100
* bank, unit k switched in by band[k-1]
XU1 outp outn band0 vdd vss bank_unit
XU2 outp outn band1 vdd vss bank_unit
XU3 outp outn band2 vdd vss bank_unit
XU4 outp outn band3 vdd vss bank_unit
* varactor
XV outp outn vctrl vss varactor
.ends
