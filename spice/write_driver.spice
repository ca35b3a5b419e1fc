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

* HOLD OF THE LINE LEFT HIGH
* The drawn array couples each line 10 fF to its partner and 10 fF to the next pair's line, so
* a floating high line sinks with the written one and turns its cross device off. Each line is
* held at vdd once its partner falls below vdd - |Vtp|, which only a write or a late read does.
xhold_bl  bl  blb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1 $ as a precharge device, keeps the cross device on through the write
xhold_blb blb bl  vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1 $ matches xhold_bl

* WIRE
c_din_n din_n vss 0.6f $ 3 um
.ends
