* pair_p schematic

.subckt pair_p outp outn vdd vss
* device A: drain outp, gate outn
XA1 outp outn vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=15 l=0.5
XA2 outp outn vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=15 l=0.5
XA3 outp outn vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=15 l=0.5
XA4 outp outn vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=15 l=0.5
XA5 outp outn vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=15 l=0.5
XA6 outp outn vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=15 l=0.5
XA7 outp outn vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=15 l=0.5
XA8 outp outn vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=15 l=0.5
XA9 outp outn vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=15 l=0.5
XA10 outp outn vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=15 l=0.5
XA11 outp outn vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=15 l=0.5
XA12 outp outn vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=15 l=0.5
XA13 outp outn vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=15 l=0.5
XA14 outp outn vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=15 l=0.5
XA15 outp outn vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=15 l=0.5
XA16 outp outn vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=15 l=0.5
* device B: drain outn, gate outp
XB1 outn outp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=15 l=0.5
XB2 outn outp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=15 l=0.5
XB3 outn outp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=15 l=0.5
XB4 outn outp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=15 l=0.5
XB5 outn outp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=15 l=0.5
XB6 outn outp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=15 l=0.5
XB7 outn outp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=15 l=0.5
XB8 outn outp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=15 l=0.5
XB9 outn outp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=15 l=0.5
XB10 outn outp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=15 l=0.5
XB11 outn outp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=15 l=0.5
XB12 outn outp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=15 l=0.5
XB13 outn outp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=15 l=0.5
XB14 outn outp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=15 l=0.5
XB15 outn outp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=15 l=0.5
XB16 outn outp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=15 l=0.5
* end dummies share a drain with device A, gate on the source
XD1 outp vdd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=15 l=0.5
XD2 outp vdd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=15 l=0.5
.ends
