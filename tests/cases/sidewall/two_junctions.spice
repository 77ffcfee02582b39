* two junctions, one of them doubled, beside a resistor and a MIM
.subckt pair_of_junctions out vctrl vss
XC out k sky130_fd_pr__cap_mim_m3_1 l=20 w=20
XD1 vss k sky130_fd_pr__diode_pw2nd_05v5 perim=1000 area=400
XD2 vss k
+ sky130_fd_pr__diode_pw2nd_05v5 perim=250 area=100 m=2
XR k vctrl vss sky130_fd_pr__res_high_po_1p41 l=4.3
C1 k vss 1e-15
.ends pair_of_junctions
