* tile, extracted by Magic
.subckt tile bl blb wl vdd vss
X0 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.19 pd=1.33 as=409.1 ps=3.6k w=0.42 l=0.15
X1 q wl bl vss sky130_fd_pr__nfet_01v8 ad=0.12 pd=0.88 as=0.05 ps=0.7 w=0.42 l=0.15
X2 vss vss vss vss
+ sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0 ps=0 w=0.42 l=0.15
X3 vdd vdd q vdd sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
X4 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
C0 bl blb 1.0e-14
C1 vss vss 2.0e-15
.ends
