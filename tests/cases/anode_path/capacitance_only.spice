* anode path case: a capacitance-only extraction, which has no path to measure
.subckt unit out vss
XC out k sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XD vss k sky130_fd_pr__diode_pw2nd_05v5 area=30 perim=26
C1 out vss 1f
.ends
