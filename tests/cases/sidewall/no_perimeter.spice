* a junction with its area only
.subckt bare k vss
XD1 vss k sky130_fd_pr__diode_pw2nd_05v5 area=400
.ends bare
