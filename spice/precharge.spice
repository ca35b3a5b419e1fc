* precharge
.subckt precharge bl blb pch_n vdd
xpre_bl  bl  pch_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1 $ 30 fF from 0 V to vdd-50 mV in 0.5 ns at ss
xpre_blb blb pch_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1 $ matches xpre_bl
xeq      bl  pch_n blb vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94 $ split below 5 mV once restored
.ends
