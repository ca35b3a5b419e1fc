* ready_sync
.include $ROOT/spice/periphery.spice
.include $ROOT/spice/port_ctrl.spice

vdd vdd 0 {vdd}
vss vss 0 0
vbench vbench 0 {vdd}

* INPUT DRIVERS
* Each source is inverted by a kit inverter, which gives the pin a real edge and source impedance.
* clk rises at 1.5 ns, which starts a read and samples ready, and again at 11.5 ns, the edge
* under test, one shortest cycle (10 ns) later.
v_clk clk_source 0 pwl(0 {vdd} 1.5n {vdd} 1.55n 0 4.5n 0 4.55n {vdd} 11.5n {vdd} 11.55n 0)
xdrive_clk clk_source vss vss vbench vbench clk sky130_fd_sc_hd__inv_2
v_ready ready_source 0 pwl(0 0 20n 0 20.05n {vdd})
xdrive_ready ready_source vss vss vbench vbench ready sky130_fd_sc_hd__inv_2
xhigh vss vss vss vbench vbench high sky130_fd_sc_hd__inv_2
xlow vbench vss vss vbench vbench low sky130_fd_sc_hd__inv_2

* PORT
* every edge reads word 0
xport clk high low low low low low low low low low low low low low low
+ q0 q1 q2 q3 q4 q5 q6 q7 ready low high
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 y0 y1 vdd vss periphery

* LOADS
* ready also feeds the other port's synchroniser and the pin; the array lines carry the
* extracted wiring (bit-line 48 fF with the cell junctions, word line 15 fF and 16 X gates,
* the heaviest Y line 425 fF)
xready_other low ready high vss vss vdd vdd ready_other sky130_fd_sc_hd__dfrtp_1
xload_ready ready vss vss vbench vbench ready_load sky130_fd_sc_hd__inv_1
c_ready ready vss 20f $ 100 um to both ports and the pin
c_bl0 bl0 vss 48f
c_blb0 blb0 vss 48f
c_bl1 bl1 vss 48f
c_blb1 blb1 vss 48f
c_bl2 bl2 vss 48f
c_blb2 blb2 vss 48f
c_bl3 bl3 vss 48f
c_blb3 blb3 vss 48f
c_bl4 bl4 vss 48f
c_blb4 blb4 vss 48f
c_bl5 bl5 vss 48f
c_blb5 blb5 vss 48f
c_bl6 bl6 vss 48f
c_blb6 blb6 vss 48f
c_bl7 bl7 vss 48f
c_blb7 blb7 vss 48f
c_wl0 wl0 vss 24f
c_wl1 wl1 vss 24f
c_wl2 wl2 vss 24f
c_wl3 wl3 vss 24f
c_wl4 wl4 vss 24f
c_wl5 wl5 vss 24f
c_wl6 wl6 vss 24f
c_wl7 wl7 vss 24f
c_wl8 wl8 vss 24f
c_wl9 wl9 vss 24f
c_wl10 wl10 vss 24f
c_wl11 wl11 vss 24f
c_wl12 wl12 vss 24f
c_wl13 wl13 vss 24f
c_wl14 wl14 vss 24f
c_wl15 wl15 vss 24f
c_y0 y0 vss 425f
c_y1 y1 vss 425f
xload_q0 q0 vss vss vbench vbench q0_load sky130_fd_sc_hd__inv_1
xload_q1 q1 vss vss vbench vbench q1_load sky130_fd_sc_hd__inv_1
xload_q2 q2 vss vss vbench vbench q2_load sky130_fd_sc_hd__inv_1
xload_q3 q3 vss vss vbench vbench q3_load sky130_fd_sc_hd__inv_1
xload_q4 q4 vss vss vbench vbench q4_load sky130_fd_sc_hd__inv_1
xload_q5 q5 vss vss vbench vbench q5_load sky130_fd_sc_hd__inv_1
xload_q6 q6 vss vss vbench vbench q6_load sky130_fd_sc_hd__inv_1
xload_q7 q7 vss vss vbench vbench q7_load sky130_fd_sc_hd__inv_1
c_q0 q0 vss 10f $ 50 um
c_q1 q1 vss 10f $ 50 um
c_q2 q2 vss 10f $ 50 um
c_q3 q3 vss 10f $ 50 um
c_q4 q4 vss 10f $ 50 um
c_q5 q5 vss 10f $ 50 um
c_q6 q6 vss 10f $ 50 um
c_q7 q7 vss 10f $ 50 um

* PRESET
* the port idle in ACTIVE with ready already taken: go low, the synchroniser's master and slave
* at 1, and the output latches at 0, which the operating point would leave metastable
.ic v(xport.xctrl.xgo.a_1108_47)=0
.ic v(xport.xctrl.xready.a_543_47)=0 v(xport.xctrl.xready.a_1283_21)=0
.ic v(xready_other.a_543_47)=0 v(xready_other.a_1283_21)=0
.ic v(xport.xctrl.ql0)=0 v(xport.xctrl.ql1)=0 v(xport.xctrl.ql2)=0 v(xport.xctrl.ql3)=0
.ic v(xport.xctrl.ql4)=0 v(xport.xctrl.ql5)=0 v(xport.xctrl.ql6)=0 v(xport.xctrl.ql7)=0

.options klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(vdd) v(clk) v(ready) v(xport.xctrl.gclk) v(xport.xctrl.ready_sync)

* READY SOURCE
* The fall is moved by altering the source with a vector, which keeps full precision and
* needs no reset. Every vector that outlives a run sits in the const plot.
let fall = 0.5n
let size = 2n
let edge = 50p
let points = vector(6)
let points[0] = 0
let points[1] = 0
let points[2] = fall
let points[3] = 0
let points[4] = fall + edge
let points[5] = @vbench[dc]

* REFERENCE
* ready high throughout gives the normal delay from clk to gclk
tran 10p 12.5n 0 10p
wrdata ready_steady v(vdd) v(clk) v(ready) v(xport.xctrl.gclk) v(xport.xctrl.ready_sync)

* BRACKET
* ready falling 1 ns before the sampling edge must block the edge under test, and 1 ns after must not
setplot const
alter @v_ready[pwl] = points
tran 10p 12.5n 0 10p
wrdata ready_early v(vdd) v(clk) v(ready) v(xport.xctrl.gclk) v(xport.xctrl.ready_sync)
setplot const
let points[2] = fall + size
let points[4] = fall + size + edge
alter @v_ready[pwl] = points
tran 10p 12.5n 0 10p
wrdata ready_late v(vdd) v(clk) v(ready) v(xport.xctrl.gclk) v(xport.xctrl.ready_sync)

* SEARCH
* Successive approximation from the early end: each step tries half the step before, which
* stays if the edge under test is still blocked, so 22 steps of 2 ns close to 0.5 fs. Finer
* steps land below the time grid, which moves the measured edge by up to 0.4 ps at ff.
foreach index 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22
  setplot const
  let size = size/2
  let fall = fall + size
  let points[2] = fall
  let points[4] = fall + edge
  alter @v_ready[pwl] = points
  tran 10p 12.5n 0 10p
  wrdata ready_step_$index v(vdd) v(clk) v(ready) v(xport.xctrl.gclk) v(xport.xctrl.ready_sync)
  let half = v(vdd)[0]/2
  let peak = -1
  meas tran peak max v(xport.xctrl.gclk) from=11.4n to=12.5n
  if peak gt half
    setplot const
    let fall = fall - size
  end
end

* FORMER GATE-LATCH BALANCE
* ready falling about 0.15 ns before the edge under test at the pins (tt), where it once made gclk late
setplot const
let points[2] = 11.32n
let points[4] = 11.32n + edge
alter @v_ready[pwl] = points
tran 10p 12.5n 0 10p
wrdata ready_old v(vdd) v(clk) v(ready) v(xport.xctrl.gclk) v(xport.xctrl.ready_sync)
rusage all
.endc
.end
