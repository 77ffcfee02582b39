* splice case: flat netlist of top
.subckt top a b vss
X1 a b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X2 a xu_k sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X3 vss xu_k sky130_fd_pr__diode_pw2nd_05v5 area=9 perim=12
C1 a xu_k 1f
C2 b xu_k 2f
C3 a vss 3f
.ends
