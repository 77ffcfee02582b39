* pair_n schematic

.subckt pair_n outp outn tail vss
* device A: drain outp, gate outn
XA1 outp outn tail vss sky130_fd_pr__nfet_g5v0d10v5 w=15 l=0.5
XA2 outp outn tail vss sky130_fd_pr__nfet_g5v0d10v5 w=15 l=0.5
XA3 outp outn tail vss sky130_fd_pr__nfet_g5v0d10v5 w=15 l=0.5
XA4 outp outn tail vss sky130_fd_pr__nfet_g5v0d10v5 w=15 l=0.5
XA5 outp outn tail vss sky130_fd_pr__nfet_g5v0d10v5 w=15 l=0.5
XA6 outp outn tail vss sky130_fd_pr__nfet_g5v0d10v5 w=15 l=0.5
XA7 outp outn tail vss sky130_fd_pr__nfet_g5v0d10v5 w=15 l=0.5
XA8 outp outn tail vss sky130_fd_pr__nfet_g5v0d10v5 w=15 l=0.5
* device B: drain outn, gate outp
XB1 outn outp tail vss sky130_fd_pr__nfet_g5v0d10v5 w=15 l=0.5
XB2 outn outp tail vss sky130_fd_pr__nfet_g5v0d10v5 w=15 l=0.5
XB3 outn outp tail vss sky130_fd_pr__nfet_g5v0d10v5 w=15 l=0.5
XB4 outn outp tail vss sky130_fd_pr__nfet_g5v0d10v5 w=15 l=0.5
XB5 outn outp tail vss sky130_fd_pr__nfet_g5v0d10v5 w=15 l=0.5
XB6 outn outp tail vss sky130_fd_pr__nfet_g5v0d10v5 w=15 l=0.5
XB7 outn outp tail vss sky130_fd_pr__nfet_g5v0d10v5 w=15 l=0.5
XB8 outn outp tail vss sky130_fd_pr__nfet_g5v0d10v5 w=15 l=0.5
* end dummies share a drain with device A, gate on the source
XD1 outp tail tail vss sky130_fd_pr__nfet_g5v0d10v5 w=15 l=0.5
XD2 outp tail tail vss sky130_fd_pr__nfet_g5v0d10v5 w=15 l=0.5
.ends
