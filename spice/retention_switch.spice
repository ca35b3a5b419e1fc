* retention_switch
.subckt retention_switch vdd vdda sleep
xhead  vdda sleep vdd  vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ rail back within one cycle at ss, small drop on writes
* the diode holds vdda one PMOS threshold below vdd while the header is off
xclamp vdda vdda vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ carries the array leakage at ff 125 C
cvdda vdda vdd 2f $ 10 um strap to the array
.ends
