* splice case: schematic of top
.include unit.spice
.subckt top a b vss
XM a b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XU a vss unit
.ends
