* dp10_pair_drawn
.subckt dp10_pair_drawn abl ablb bbl bblb awl bwl ay0 ay1 by0 by1 vdda vdd vss
* devices of dp10_pair without its estimated wire loads; the drawn arrays take their wiring from extraction

* WORD 0 AND WORD 1 CELLS
xcell0 ta ca tb cb ay0 by0 vdda vdd vss dp10_cell
xcell1 ta ca tb cb ay1 by1 vdda vdd vss dp10_cell

* SHARED X DEVICES
xxa_t abl  awl ta vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.061 ps=0.71 pd=0.71
xxa_c ablb awl ca vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.061 ps=0.71 pd=0.71
xxb_t bbl  bwl tb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.061 ps=0.71 pd=0.71
xxb_c bblb bwl cb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.061 ps=0.71 pd=0.71
.ends
