* switch_unit_1 schematic

* Two 25.4 um MIMs in series through the switch. An on switch has its two
* shunts holding the plates at ground, because the series switch alone leaves
* them floating at the tank's common mode, where it is weak. An off switch has
* its plates pulled to the supply through the poly resistors.
.subckt switch_unit_1 outp outn sel vdd vss
XCP outp a sky130_fd_pr__cap_mim_m3_1 w=25.4 l=25.4
XCN outn b sky130_fd_pr__cap_mim_m3_1 w=25.4 l=25.4

* Junction areas and perimeters are those of the drawn strips, each 0.37 um
* wide and as tall as its finger, with the whole outline that Magic counts
* (gate edges included). The switch row has 11 strips on a and 10 on b, and
* each net's total is split evenly over the 20 switch devices: a 81.4 um2 and
* 448.14 um, b 74 um2 and 407.4 um.
XSW a gate b vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 m=20 ad=4.07 pd=22.407 as=3.7 ps=20.37

* End dummies: gate and outer strip on vss, inner strip shared with the
* switch, whose totals above already hold it
XDA a vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=0 pd=0 as=7.4 ps=40.74
XDB a vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=0 pd=0 as=7.4 ps=40.74

* plate shunts, one finger each
XSA a gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.85 pd=10.74 as=1.85 ps=10.74
XSB b gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.85 pd=10.74 as=1.85 ps=10.74
XRA a selb vss sky130_fd_pr__res_xhigh_po_0p35 l=20
XRB b selb vss sky130_fd_pr__res_xhigh_po_0p35 l=20

* gate driver
XIP1 selb sel vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.48 pd=8.74 as=1.48 ps=8.74
XIN1 selb sel vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.74 pd=4.74 as=0.74 ps=4.74
XIP2 gate selb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.96 pd=16.74 as=2.96 ps=16.74
XIN2 gate selb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.48 pd=8.74 as=1.48 ps=8.74
.ends
