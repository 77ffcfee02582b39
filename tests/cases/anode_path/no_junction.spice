* anode path case: no junction
.subckt unit out vss
XC out k sky130_fd_pr__cap_mim_m3_1 w=10 l=10
R1 k vss 4
.ends
