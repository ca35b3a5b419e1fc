* a cut of an extracted array, written for the model bench's test
.subckt array abl7 ablb7 awl15 vdd vss
Cw0 abl7 ablb7 1.0e-14
Cw1 awl15 abl7 7.5e-17
Cw2 abl7 vss 12.5f
Cw3 vss ablb7 0.02p
X1 abl7 awl15 ta vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
C4 ta vss 1e-15
.ends
