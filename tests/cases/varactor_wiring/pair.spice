* varactor_unit test case, two unequal junctions

.subckt varactor_unit out vctrl vss
XC out k sky130_fd_pr__cap_mim_m3_1 w=150 l=149.31
XD1 vss k sky130_fd_pr__diode_pw2nd_05v5 area=7056 perim=336
XD2 vss k sky130_fd_pr__diode_pw2nd_05v5 area=72 perim=99
XR k vctrl vss sky130_fd_pr__res_high_po_1p41 l=1.0
.ends
