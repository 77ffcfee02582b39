* a MIM and a resistor, no junction
.subckt lone out vctrl vss
XC out k sky130_fd_pr__cap_mim_m3_1 l=20 w=20
XR k vctrl vss sky130_fd_pr__res_high_po_1p41 l=4.3
.ends lone
