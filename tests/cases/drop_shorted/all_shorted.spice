* tile whose every transistor is shorted
.subckt tile vss
X0 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.19 pd=1.33 as=0.1 ps=1 w=0.42 l=0.15
.ends
