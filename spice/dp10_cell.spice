* dp10_cell
.subckt dp10_cell ta ca tb cb ya yb vdda vdd vss

* LATCH
* pull-ups sit on the switched rail, bodies on vdd to reverse-bias them in retention
xpu_q  q  qn vdda vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, easy to overwrite through X and Y
xpd_q  q  qn vss  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ 4x the X-Y stack, two ports may read at once
xpu_qn qn q  vdda vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, easy to overwrite through X and Y
xpd_qn qn q  vss  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ 4x the X-Y stack, two ports may read at once

* Y ACCESS
* minimum devices keep the internal-node junctions small against q and qn
xya_q  ta ya q  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.122 ps=0.71 pd=1.42 $ minimum, source shared with xpd_q
xya_qn ca ya qn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.122 ps=0.71 pd=1.42 $ minimum, source shared with xpd_qn
xyb_q  tb yb q  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.122 ps=0.71 pd=1.42 $ minimum, source shared with xpd_q
xyb_qn cb yb qn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.122 ps=0.71 pd=1.42 $ minimum, source shared with xpd_qn
.ends
