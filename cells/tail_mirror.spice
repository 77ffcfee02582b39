* tail_mirror schematic

* 1:100 mirror of 4/0.5 um units in one row, the reference unit at the
* row's centre between two dummies, and a dummy at each end of each half
.subckt tail_mirror ibias tail vss

* Junction areas and perimeters are those of the drawn strips, each 0.37 um
* wide and 4 um tall, 1.48 um2 and 8.74 um with the whole outline that Magic
* counts. The 100 units share 50 drain strips on tail and 52 source strips on
* vss, and each total is split evenly over them: tail 74 um2 and 437 um, vss
* 76.96 um2 and 454.48 um.
XREF ibias ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.48 pd=8.74 as=1.48 ps=8.74
XTAIL tail ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 m=100 ad=0.74 pd=4.37 as=0.7696 ps=4.5448

* Dummies: gate, source and outer strip on vss, inner strip shared with a
* unit or the reference, whose figures above already hold it. The dummy right
* of the reference has the reference's drain as its inner strip, so it hangs
* from ibias. Two dummies meet on each outer strip between the halves and the
* reference, and split it.
XDA1 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=0 pd=0 as=1.48 ps=8.74
XDA2 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=0 pd=0 as=0.74 ps=4.37
XDR1 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=0 pd=0 as=0.74 ps=4.37
XDR2 ibias vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=0 pd=0 as=0.74 ps=4.37
XDB1 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=0 pd=0 as=0.74 ps=4.37
XDB2 vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=0 pd=0 as=1.48 ps=8.74
.ends
