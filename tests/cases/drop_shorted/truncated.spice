* tile, extracted by Magic, cut short
.subckt tile bl blb wl vdd vss
X1 q wl bl vss sky130_fd_pr__nfet_01v8 ad=0.12 pd=0.88 as=0.05 ps=0.7 w=0.42 l=0.15
C0 bl blb 1.0e-14
