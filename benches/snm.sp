* snm
vdd vdd 0 {vdd}
vss vss 0 0
vin in 0 0

* HALF CELLS WITH THE LOOP OPENED
* both word lines on with the bit-lines precharged, both Y lines off
xhalf_a out_a in t_aa t_ab vss vss vdd vdd vss dp10_half
xhalf_b out_b in t_ba t_bb vss vss vdd vdd vss dp10_half
xx_aa vdd vdd t_aa vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.061 ps=0.71 pd=0.71 $ port A X device
xx_ab vdd vdd t_ab vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.061 ps=0.71 pd=0.71 $ port B X device
xx_ba vdd vdd t_ba vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.061 ps=0.71 pd=0.71 $ port A X device
xx_bb vdd vdd t_bb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.061 ps=0.71 pd=0.71 $ port B X device

.dc vin 0 {vdd} 2m
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata curves.txt v(in) v(out_a) v(out_b)
rusage all
.endc
.end
