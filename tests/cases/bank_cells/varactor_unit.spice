* varactor_unit test case

.subckt varactor_unit out vctrl vss
XC out k sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XD vss k sky130_fd_pr__diode_pw2nd_05v5 area=7056 perim=336
XR k vctrl vss sky130_fd_pr__res_high_po_1p41 l=4.3
.ends
