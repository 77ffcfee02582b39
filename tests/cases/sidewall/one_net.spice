* a junction line with one net
.subckt short k vss
XD1 k sky130_fd_pr__diode_pw2nd_05v5 perim=10 area=4
.ends short
