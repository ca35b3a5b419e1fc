* wake_request
.include $ROOT/build/spice/tiadp10_seq.spice

vdd vdd 0 {vdd}
vss vss 0 0
vbench vbench 0 {vdd}

* INPUT DRIVERS
* Each source is inverted by a kit inverter, as in the macro's benches. clk rises at 5 ns, the
* edge under test, and again at 15 ns, which must take the request whenever the first misses it.
v_clk clk_source 0 pwl(0 {vdd} 5n {vdd} 5.05n 0 10n 0 10.05n {vdd} 15n {vdd} 15.05n 0)
xdrive_clk clk_source vss vss vbench vbench clk sky130_fd_sc_hd__inv_2
v_sleep_req sleep_req_source 0 pwl(0 0 20n 0 20.05n {vdd})
xdrive_sleep_req sleep_req_source vss vss vbench vbench sleep_req sky130_fd_sc_hd__inv_2
v_rst_n rst_n_source 0 0
xdrive_rst_n rst_n_source vss vss vbench vbench rst_n sky130_fd_sc_hd__inv_2
xlow vbench vss vss vbench vbench low sky130_fd_sc_hd__inv_2

* SEQUENCER
xseq clk rst_n sleep_req ready retain vdd vss tiadp10_seq

* LOADS
* retain drives the header and, in each port, the clock block and the synchroniser's reset.
* The array is left off vdda, which it loads alone.
xswitch vdd vdda retain retention_switch
xclkin_a retain low vss vss vdd vdd clkr_a sky130_fd_sc_hd__and2b_1
xreadyrst_a retain rst_n vss vss vdd vdd ready_reset_a sky130_fd_sc_hd__and2b_1
xclkin_b retain low vss vss vdd vdd clkr_b sky130_fd_sc_hd__and2b_1
xreadyrst_b retain rst_n vss vss vdd vdd ready_reset_b sky130_fd_sc_hd__and2b_1
* ready drives both ports' synchronisers and the pin, loaded as in the macro's benches
xready_a clkr_a ready ready_reset_a vss vss vdd vdd ready_sync_a sky130_fd_sc_hd__dfrtp_1
xready_b clkr_b ready ready_reset_b vss vss vdd vdd ready_sync_b sky130_fd_sc_hd__dfrtp_1
xload_ready ready vss vss vbench vbench ready_load sky130_fd_sc_hd__inv_1
c_ready ready vss 10f $ 50 um

* PRESET
* the sequencer in RETAIN: the retain flop holds 1 and every other flop 0
.ic v(xseq.x_45_.a_1283_21)=0
.ic v(xseq.x_41_.a_1108_47)=0 v(xseq.x_42_.a_1108_47)=0 v(xseq.x_43_.a_1108_47)=0 v(xseq.x_44_.a_1108_47)=0
.ic v(xready_a.a_1108_47)=0 v(xready_b.a_1108_47)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(vdd) v(clk) v(clk_source) v(sleep_req) v(sleep_req_source) v(xseq.gated_clk) v(retain) v(ready)

* SLEEP_REQ SOURCE
* The fall is moved by altering the source with a vector, which keeps full precision.
let fall = 4n
let size = 2n
let edge = 50p
let guard = 10p
let points = vector(6)
let points[0] = 0
let points[1] = 0
let points[2] = fall
let points[3] = 0
let points[4] = fall + edge
let points[5] = @vbench[dc]

* BRACKET
* sleep_req falling 1 ns before the edge under test must be taken by it, and 1 ns after must not
setplot const
alter @v_sleep_req[pwl] = points
tran 10p 17n 0 10p
wrdata request_early v(vdd) v(clk) v(clk_source) v(sleep_req) v(sleep_req_source) v(xseq.gated_clk) v(retain) v(ready)
setplot const
let fall = fall + size
let points[2] = fall
let points[4] = fall + edge
alter @v_sleep_req[pwl] = points
tran 10p 17n 0 10p
wrdata request_late v(vdd) v(clk) v(clk_source) v(sleep_req) v(sleep_req_source) v(xseq.gated_clk) v(retain) v(ready)

* SEARCH
* Successive approximation from the late end: each step tries half the step before earlier,
* which stays if the edge under test still misses the request, so 20 steps of 2 ns close to 2 fs.
foreach index 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
  setplot const
  let size = size/2
  let fall = fall - size
  let points[2] = fall
  let points[4] = fall + edge
  alter @v_sleep_req[pwl] = points
  tran 10p 17n 0 10p
  wrdata request_step_$index v(vdd) v(clk) v(clk_source) v(sleep_req) v(sleep_req_source) v(xseq.gated_clk) v(retain) v(ready)
  let half = v(vdd)[0]/2
  let peak = -1
  meas tran peak max v(xseq.gated_clk) from=5n to=9.9n
  if peak gt half
    setplot const
    let fall = fall + size
  end
end

* GUARD
* the phase that the wake bench uses: the earliest fall found to be missed, 10 ps later
setplot const
let points[2] = fall + guard
let points[4] = fall + guard + edge
alter @v_sleep_req[pwl] = points
tran 10p 17n 0 10p
wrdata request_guard v(vdd) v(clk) v(clk_source) v(sleep_req) v(sleep_req_source) v(xseq.gated_clk) v(retain) v(ready)
rusage all
.endc
.end
