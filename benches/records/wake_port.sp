* wake_port
.include $ROOT/spice/periphery.spice
.include $ROOT/spice/port_ctrl.spice
.include $ROOT/build/spice/tiadp10_seq.spice

vdd vdd 0 {vdd}
vss vss 0 0
vbench vbench 0 {vdd}

* INPUT DRIVERS
* Each source is inverted by a kit inverter, as in the macro's benches. The sequencer leaves WAKE
* at its clk edge at 3 ns, so ready rises about 1 ns later. Both port clocks come from one source,
* which rises near ready's rise (the sampling edge) and again 10 ns later (the edge under test).
v_clk clk_source 0 pwl(0 {vdd} 3n {vdd} 3.05n 0 8n 0 8.05n {vdd} 13n {vdd} 13.05n 0 18n 0 18.05n {vdd})
xdrive_clk clk_source vss vss vbench vbench clk sky130_fd_sc_hd__inv_2
v_clka clka_source 0 pwl(0 {vdd} 3n {vdd} 3.05n 0 6n 0 6.05n {vdd} 13n {vdd} 13.05n 0 16n 0 16.05n {vdd})
xdrive_clka clka_source vss vss vbench vbench clka sky130_fd_sc_hd__inv_2
xdrive_clkb clka_source vss vss vbench vbench clkb sky130_fd_sc_hd__inv_2
v_sleep_req sleep_req_source 0 {vdd}
xdrive_sleep_req sleep_req_source vss vss vbench vbench sleep_req sky130_fd_sc_hd__inv_2
v_rst_n rst_n_source 0 0
xdrive_rst_n rst_n_source vss vss vbench vbench rst_n sky130_fd_sc_hd__inv_2
xhigh vss vss vss vbench vbench high sky130_fd_sc_hd__inv_2
xlow vbench vss vss vbench vbench low sky130_fd_sc_hd__inv_2

* SEQUENCER
xseq clk rst_n sleep_req ready retain vdd vss tiadp10_seq
xswitch vdd vdda retain retention_switch

* PORT A
* every edge reads word 31, as in the wake bench
xport clka high low high high high high high low low low low low low low low
+ q0 q1 q2 q3 q4 q5 q6 q7 ready retain rst_n
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 y0 y1 vdd vss periphery

* PORT B
* the cells of port B's control that see its clock, retain or ready
xclkin_b retain clkb vss vss vdd vdd clkr_b sky130_fd_sc_hd__and2b_1
xreadyrst_b retain rst_n vss vss vdd vdd ready_reset_b sky130_fd_sc_hd__and2b_1
xready_b clkr_b ready ready_reset_b vss vss vdd vdd ready_sync_b sky130_fd_sc_hd__dfrtp_1
xicg_b clkr_b low vss vss vdd vdd gclk_b sky130_fd_sc_hd__dlclkp_4

* LOADS
* ready and the douts carry the macro benches' pin loads; the array lines carry the extracted
* wiring (bit-line 48 fF with the cell junctions, word line 24 fF with its X gates, the heaviest
* Y line 425 fF); the array is left off vdda, which it loads alone
xload_ready ready vss vss vbench vbench ready_load sky130_fd_sc_hd__inv_1
c_ready ready vss 10f $ 50 um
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
* The sequencer in WAKE (the state_0 flop at 1, every other flop at 0), both synchronisers and
* go at 0, and the output latches at 0, which the operating point would leave metastable.
.ic v(xseq.x_42_.a_1283_21)=0
.ic v(xseq.x_41_.a_1108_47)=0 v(xseq.x_43_.a_1108_47)=0 v(xseq.x_44_.a_1108_47)=0 v(xseq.x_45_.a_1108_47)=0
.ic v(xport.xctrl.xready.a_1108_47)=0 v(xready_b.a_1108_47)=0
.ic v(xport.xctrl.xgo.a_1108_47)=0
.ic v(xport.xctrl.ql0)=0 v(xport.xctrl.ql1)=0 v(xport.xctrl.ql2)=0 v(xport.xctrl.ql3)=0
.ic v(xport.xctrl.ql4)=0 v(xport.xctrl.ql5)=0 v(xport.xctrl.ql6)=0 v(xport.xctrl.ql7)=0

.options klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(vdd) v(clk) v(clk_source) v(clka) v(clka_source) v(ready) v(retain) v(xport.xctrl.gclk) v(xport.xctrl.ready_sync)

* PORT CLOCK SOURCE
* The edges are moved by altering the source with a vector, which keeps full precision. The
* clock is high for 3 ns, as in the wake bench.
let rise = 3n
let size = 2n
let edge = 50p
let guard = 10p
let points = vector(18)
let points[0] = 0
let points[1] = @vbench[dc]
let points[3] = @vbench[dc]
let points[5] = 0
let points[7] = 0
let points[9] = @vbench[dc]
let points[11] = @vbench[dc]
let points[13] = 0
let points[15] = 0
let points[17] = @vbench[dc]

* BRACKET
* a port edge with the sequencer's edge samples ready low, and one 2 ns after it samples ready high
setplot const
let points[2] = rise
let points[4] = rise + edge
let points[6] = rise + 3n
let points[8] = rise + 3n + edge
let points[10] = rise + 10n
let points[12] = rise + 10n + edge
let points[14] = rise + 13n
let points[16] = rise + 13n + edge
alter @v_clka[pwl] = points
tran 10p 17.5n 0 10p
wrdata port_early v(vdd) v(clk) v(clk_source) v(clka) v(clka_source) v(ready) v(retain) v(xport.xctrl.gclk) v(xport.xctrl.ready_sync)
setplot const
let rise = rise + size
let points[2] = rise
let points[4] = rise + edge
let points[6] = rise + 3n
let points[8] = rise + 3n + edge
let points[10] = rise + 10n
let points[12] = rise + 10n + edge
let points[14] = rise + 13n
let points[16] = rise + 13n + edge
alter @v_clka[pwl] = points
tran 10p 17.5n 0 10p
wrdata port_late v(vdd) v(clk) v(clk_source) v(clka) v(clka_source) v(ready) v(retain) v(xport.xctrl.gclk) v(xport.xctrl.ready_sync)
setplot const
let rise = rise - size

* SEARCH
* Successive approximation from the early end: each step tries half the step before later,
* which stays if the edge under test is still blocked, so 20 steps of 2 ns close to 2 fs.
foreach index 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
  setplot const
  let size = size/2
  let rise = rise + size
  let points[2] = rise
  let points[4] = rise + edge
  let points[6] = rise + 3n
  let points[8] = rise + 3n + edge
  let points[10] = rise + 10n
  let points[12] = rise + 10n + edge
  let points[14] = rise + 13n
  let points[16] = rise + 13n + edge
  alter @v_clka[pwl] = points
  tran 10p 17.5n 0 10p
  wrdata port_step_$index v(vdd) v(clk) v(clk_source) v(clka) v(clka_source) v(ready) v(retain) v(xport.xctrl.gclk) v(xport.xctrl.ready_sync)
  let half = v(vdd)[0]/2
  let peak = -1
  meas tran peak max v(xport.xctrl.gclk) from=12.9n to=17.5n
  if peak gt half
    setplot const
    let rise = rise - size
  end
end

* GUARD
* the phase that the wake bench uses: the latest edge found blocked, 10 ps earlier
setplot const
let rise = rise - guard
let points[2] = rise
let points[4] = rise + edge
let points[6] = rise + 3n
let points[8] = rise + 3n + edge
let points[10] = rise + 10n
let points[12] = rise + 10n + edge
let points[14] = rise + 13n
let points[16] = rise + 13n + edge
alter @v_clka[pwl] = points
tran 10p 17.5n 0 10p
wrdata port_guard v(vdd) v(clk) v(clk_source) v(clka) v(clka_source) v(ready) v(retain) v(xport.xctrl.gclk) v(xport.xctrl.ready_sync)
rusage all
.endc
.end
