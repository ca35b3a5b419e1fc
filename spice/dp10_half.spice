* dp10_half
.subckt dp10_half out in t_a t_b ya yb vdda vdd vss
* pull-up on the switched rail, body on vdd to reverse-bias it in retention
xpu out in vdda vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, easy to overwrite through X and Y
xpd out in vss  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ 4x the X-Y stack, two ports may read at once

* Y ACCESS
* minimum devices keep the internal-node junctions small against the storage node
xya t_a ya out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.122 ps=0.71 pd=1.42 $ minimum, source shared with xpd
xyb t_b yb out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.122 ps=0.71 pd=1.42 $ minimum, source shared with xpd
.ends
