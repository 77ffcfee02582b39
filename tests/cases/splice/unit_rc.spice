* splice case: unit with resistance
.subckt unit out vss
X0 out__p k sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X1 vss__q k__r sky130_fd_pr__diode_pw2nd_05v5 area=9 perim=12
R0 out out__p 0.1
R1 vss vss__q 50
R2 k k__r 2
C0 out__p k 1.5f
C1 out vss 4f
.ends
