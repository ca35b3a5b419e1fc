* delay_chain
.subckt delay_chain in t1 detect t2 t3 vdd vss
* TO T1
xp1 n1 in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.68 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ delay from length: t1 follows go by 0.62 to 0.67 ns at ss with the load of port_ctrl
xn1 n1 in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.68 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum width, delay from length
xp2 t1 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.68 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ as xp1
xn2 t1 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.68 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ as xn1

* DEVELOPMENT, DETECT TO T2
* detect falls when the dummy word line arrives, so an odd count of stages gives a rising t2.
* One stage is enough, because the sae gate and buffer behind it still leave more than 1.5 times
* the needed split at every corner, and each stage more only lengthens the read's bit-line swing.
xp5 t2 detect vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ minimum, sharp edge into the sae gate
xn5 t2 detect vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum

* TO T3
xp6 n6 t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.38 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ L=0.38 puts t3 where three development stages and L=0.3 had it at ss, -40 C, so a write keeps its word line
xn6 n6 t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.38 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum width, delay from length
xp7 t3 n6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.38 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ as xp6
xn7 t3 n6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.38 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ as xn6

* WIRE
c_n1 n1 vss 0.4f $ 2 um
c_t1 t1 vss 0.4f $ 2 um
c_t2 t2 vss 0.4f $ 2 um
c_n6 n6 vss 0.4f $ 2 um
c_t3 t3 vss 0.4f $ 2 um
.ends
