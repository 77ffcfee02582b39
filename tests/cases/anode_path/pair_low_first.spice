* anode path case: two units, the first with the lower anode path
.subckt bank outp outn vss
XCP outp kp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCN outn kn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XDP vss__p kp sky130_fd_pr__diode_pw2nd_05v5 area=10 perim=14
XDN vss__n kn sky130_fd_pr__diode_pw2nd_05v5 area=10 perim=14
RP vss__p vss 2
RN vss__n vss 5
.ends
