* unit_tiadp10_seq
vdd vdd 0 {vdd}
vss vss 0 0

* SEQUENCER SUPPLY
vsense vdd vdd_seq 0
xseq clk rst_n sleep_req ready retain vdd_seq vss tiadp10_seq

* INPUT DRIVERS
* Sources are inverted, because each input passes a kit inverter
vclk clk_in vss pulse({vdd} 0 5n 50p 50p 4.95n 10n)
vrst rst_in vss pwl(0 {vdd} 37n {vdd} 37.05n 0)
vsleep sleep_in vss pwl(0 {vdd} 77n {vdd} 77.05n 0 157n 0 157.05n {vdd})
xclk clk_in vss vss vdd vdd clk sky130_fd_sc_hd__inv_2
xrst rst_in vss vss vdd vdd rst_n sky130_fd_sc_hd__inv_2
xsleep sleep_in vss vss vdd vdd sleep_req sky130_fd_sc_hd__inv_2

* OUTPUT LOADS
* port clock blocking and access enables of both ports, 100 um of routing each
xblocka retain clk vss vss vdd vdd clka_int sky130_fd_sc_hd__and2b_1
xblockb retain clk vss vss vdd vdd clkb_int sky130_fd_sc_hd__and2b_1
xtakea vdd ready vdd vss vss vdd vdd takea sky130_fd_sc_hd__and3_1
xtakeb vdd ready vdd vss vss vdd vdd takeb sky130_fd_sc_hd__and3_1
c_ready ready vss 20f
c_retain retain vss 20f

.tran 10p 190n
.control
set num_threads=1
save v(vdd) v(clk) v(rst_n) v(sleep_req) v(ready) v(retain) v(xseq.gated_clk) i(vsense)
run
let vsup = v(vdd)[0]
let half = vsup/2

* EVENTS
* A failed meas leaves these at -1, which counts as an error below
let ready_up = -1
let ready_down = -1
let retain_up = -1
let retain_down = -1
let ready_again = -1
meas tran ready_up when v(ready)=$&half rise=1
meas tran ready_down when v(ready)=$&half fall=1
meas tran retain_up when v(retain)=$&half rise=1
meas tran retain_down when v(retain)=$&half fall=1
meas tran ready_again when v(ready)=$&half rise=2
meas tran gated_retain_max max v(xseq.gated_clk) from=112n to=160n
meas tran gated_active_max max v(xseq.gated_clk) from=60n to=80n

* Each event must follow its own clk edge by less than 2 ns
meas tran edge_ready_up when v(clk)=$&half rise=6
meas tran edge_ready_down when v(clk)=$&half rise=9
meas tran edge_retain_up when v(clk)=$&half rise=11
meas tran edge_retain_down when v(clk)=$&half rise=17
meas tran edge_ready_again when v(clk)=$&half rise=18
let edges = vector(5)
let events = vector(5)
let edges[0] = edge_ready_up
let events[0] = ready_up
let edges[1] = edge_ready_down
let events[1] = ready_down
let edges[2] = edge_retain_up
let events[2] = retain_up
let edges[3] = edge_retain_down
let events[3] = retain_down
let edges[4] = edge_ready_again
let events[4] = ready_again
let delay = events - edges
let errors = 0
let i = 0
while i < 5
  if delay[i] < 0 or delay[i] > 2e-9
    let errors = errors + 1
  end
  let i = i + 1
end
if gated_retain_max > half
  let errors = errors + 1
end
if gated_active_max < half
  let errors = errors + 1
end

* SUPPLY CURRENT
meas tran iretain avg i(vsense) from=115n to=155n
meas tran iactive avg i(vsense) from=60n to=80n
let iretain_ua = iretain*1e6
let iactive_ua = iactive*1e6
let tcq_ready_ns = delay[0]*1e9
let tcq_retain_ns = delay[3]*1e9
let gated_retain_v = gated_retain_max

echo "errors = $&errors"
echo "tcq_ready_ns = $&tcq_ready_ns"
echo "tcq_retain_ns = $&tcq_retain_ns"
echo "gated_retain_v = $&gated_retain_v"
echo "iretain_ua = $&iretain_ua"
echo "iactive_ua = $&iactive_ua"
.endc
.end
