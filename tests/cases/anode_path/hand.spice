* anode path case worked by hand: two junction pieces of 30 and 10 um2
.subckt unit out vss
XC out k sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XD1 vss__a1 k__c1 sky130_fd_pr__diode_pw2nd_05v5 area=30 perim=26
XD2 vss__a2 k__c2 sky130_fd_pr__diode_pw2nd_05v5 area=10 perim=22
R1 vss__a1 vss 4
R2 vss__a2 vss__a1 2
R3 k__c1 k 1
R4 k__c2 k 3
.ends
