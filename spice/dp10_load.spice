* dp10_load
.subckt dp10_load abl ablb bbl bblb awl bwl ay0 ay1 by0 by1 vdda vdd vss

* Y DEVICES WITH STORAGE NODES ON VSS
* the latches are left out, so only gate and junction loads remain on the Y and internal lines
xya0_q  ta ay0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.122 ps=0.71 pd=1.42 $ as in dp10_cell
xya0_qn ca ay0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.122 ps=0.71 pd=1.42 $ as in dp10_cell
xyb0_q  tb by0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.122 ps=0.71 pd=1.42 $ as in dp10_cell
xyb0_qn cb by0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.122 ps=0.71 pd=1.42 $ as in dp10_cell
xya1_q  ta ay1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.122 ps=0.71 pd=1.42 $ as in dp10_cell
xya1_qn ca ay1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.122 ps=0.71 pd=1.42 $ as in dp10_cell
xyb1_q  tb by1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.122 ps=0.71 pd=1.42 $ as in dp10_cell
xyb1_qn cb by1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.122 ps=0.71 pd=1.42 $ as in dp10_cell

* SHARED X DEVICES
xxa_t abl  awl ta vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.061 ps=0.71 pd=0.71 $ as in dp10_pair
xxa_c ablb awl ca vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.061 ps=0.71 pd=0.71 $ as in dp10_pair
xxb_t bbl  bwl tb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.061 ps=0.71 pd=0.71 $ as in dp10_pair
xxb_c bblb bwl cb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.061 ps=0.71 pd=0.71 $ as in dp10_pair

* WIRE LOADS
xwires abl ablb bbl bblb awl bwl ay0 ay1 by0 by1 ta ca tb cb vss dp10_wires
.ends
