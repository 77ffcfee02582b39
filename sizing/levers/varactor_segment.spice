* varactor_segment schematic, the third lever of the sizing study

* Varactor segment reached through a transmission gate, which sel closes. The
* gate sits between the coupling MIM and the junction, because the junction's
* DC level follows vctrl over the whole supply, where neither device alone
* stays on.
.subckt varactor_segment p n vctrl sel vdd vss
XCP p kp sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7
XCN n kn sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7
XTNP kp sel yp vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 m=2
XTPP kp selb yp vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 m=4
XTNN kn sel yn vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 m=2
XTPN kn selb yn vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 m=4
XDP vss yp sky130_fd_pr__diode_pw2nd_05v5 area=3528 perim=238
XDN vss yn sky130_fd_pr__diode_pw2nd_05v5 area=3528 perim=238

* bias on both sides of the gate
XRP yp vctrl vss sky130_fd_pr__res_high_po_1p41 l=4.3
XRN yn vctrl vss sky130_fd_pr__res_high_po_1p41 l=4.3
XRKP kp vctrl vss sky130_fd_pr__res_high_po_1p41 l=4.3
XRKN kn vctrl vss sky130_fd_pr__res_high_po_1p41 l=4.3

* complement for the PMOS gates
XIP selb sel vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
XIN selb sel vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
.ends
