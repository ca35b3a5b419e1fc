* delay_chain
.subckt delay_chain in t1 t2 t3 vdd vss
* TO T1
xp1 n1 in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.68 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ L=0.68 sets t1 near 1.0 ns at ss
xn1 n1 in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.68 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum width, delay from length
xp2 t1 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.68 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ as xp1
xn2 t1 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.68 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ as xn1

* TO T2
xp3 n3 t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ L=0.5 sets t2 near 1.9 ns at ss
xn3 n3 t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum width, delay from length
xp4 t2 n3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ as xp3
xn4 t2 n3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ as xn3

* TO T3
xp5 n5 t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ L=0.3 sets t3 near 2.4 ns at ss
xn5 n5 t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum width, delay from length
xp6 t3 n5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ as xp5
xn6 t3 n5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ as xn5

* WIRE
c_n1 n1 vss 0.4f $ 2 um
c_t1 t1 vss 0.4f $ 2 um
c_n3 n3 vss 0.4f $ 2 um
c_t2 t2 vss 0.4f $ 2 um
c_n5 n5 vss 0.4f $ 2 um
c_t3 t3 vss 0.4f $ 2 um
.ends
