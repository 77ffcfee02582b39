* a junction whose perimeter is not a number
.subckt garbled k vss
XD1 vss k sky130_fd_pr__diode_pw2nd_05v5 perim=wide area=400
.ends garbled
