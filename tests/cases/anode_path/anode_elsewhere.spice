* anode path case: a junction whose anode is not on vss
.subckt unit out vss well
XC out k sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XD well k sky130_fd_pr__diode_pw2nd_05v5 area=30 perim=26
R1 well vss 4
.ends
