* anode path case: a resistor line cut short
.subckt unit out vss
XC out k sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XD vss__a k sky130_fd_pr__diode_pw2nd_05v5 area=30 perim=26
R1 vss__a
.ends
