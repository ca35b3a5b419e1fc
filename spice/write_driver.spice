* write_driver
.subckt write_driver bl blb din wen vdd vss
* DATA COMPLEMENT
xinv_p din_n din vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1 $ high Vt, it holds off the supply in retention whenever the register holds a 1
xinv_n din_n din vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, din settles before wen

* The cross device sits below wen, so its channel stays at vss and the line left high sees
* no coupling through its gate. A line that has fallen also turns the other stack off, so a
* din change while wen is high cannot pull both lines.

* PULL-DOWN OF BL, din = 0
xdata_bl  bl       din_n data_bl  vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=0.58 ad=1.16 ps=4.29 pd=8.58 $ 30 fF to 10% in 0.23 ns at ss, 0.24 ns at 125 C
xen_bl    data_bl  wen   cross_bl vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=0.58 ad=0.58 ps=4.29 pd=4.29 $ matches xdata_bl
xcross_bl cross_bl blb   vss      vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=0.58 ps=8.58 pd=4.29 $ matches xdata_bl

* PULL-DOWN OF BLB, din = 1
xdata_blb  blb       din  data_blb  vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=0.58 ad=1.16 ps=4.29 pd=8.58 $ mirrors xdata_bl
xen_blb    data_blb  wen  cross_blb vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=0.58 ad=0.58 ps=4.29 pd=4.29 $ mirrors xen_bl
xcross_blb cross_blb bl   vss       vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=0.58 ps=8.58 pd=4.29 $ mirrors xcross_bl

* PULL-UP OF THE LINE LEFT HIGH
* On the drawn array each line couples 10 fF to its partner and up to 10 fF to the next pair's
* line. Left floating, the high line sank with its neighbours while the cell's 0 pulled on it,
* and the cross device it gates starved the written line's stack. The high line is now driven.
xnand_bl_pe  up_bl_n wen  vdd      vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, drives one gate
xnand_bl_pd  up_bl_n din  vdd      vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ as xnand_bl_pe
xnand_bl_ne  up_bl_n wen  nand_bl  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ stack of two, turns the pull-up on with wen
xnand_bl_nd  nand_bl din  vss      vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ as xnand_bl_ne
xup_bl       bl      up_bl_n vdd   vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ several times the cell's read current at ss, -40 C

xnand_blb_pe up_blb_n wen   vdd      vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ mirrors xnand_bl_pe
xnand_blb_pd up_blb_n din_n vdd      vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ mirrors xnand_bl_pd
xnand_blb_ne up_blb_n wen   nand_blb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ mirrors xnand_bl_ne
xnand_blb_nd nand_blb din_n vss      vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ mirrors xnand_bl_nd
xup_blb      blb     up_blb_n vdd    vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ mirrors xup_bl

* WIRE
c_din_n din_n vss 0.6f $ 3 um
.ends
