* dp10_load_drawn
.subckt dp10_load_drawn abl ablb bbl bblb awl bwl ay0 ay1 by0 by1 vdda vdd vss
* devices of dp10_load without its estimated wire loads; the drawn arrays take their wiring from extraction

* Y DEVICES WITH STORAGE NODES ON VSS
xya0_q  ta ay0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.122 ps=0.71 pd=1.42
xya0_qn ca ay0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.122 ps=0.71 pd=1.42
xyb0_q  tb by0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.122 ps=0.71 pd=1.42
xyb0_qn cb by0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.122 ps=0.71 pd=1.42
xya1_q  ta ay1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.122 ps=0.71 pd=1.42
xya1_qn ca ay1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.122 ps=0.71 pd=1.42
xyb1_q  tb by1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.122 ps=0.71 pd=1.42
xyb1_qn cb by1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.122 ps=0.71 pd=1.42

* SHARED X DEVICES
xxa_t abl  awl ta vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.061 ps=0.71 pd=0.71
xxa_c ablb awl ca vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.061 ps=0.71 pd=0.71
xxb_t bbl  bwl tb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.061 ps=0.71 pd=0.71
xxb_c bblb bwl cb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.061 ps=0.71 pd=0.71
.ends
