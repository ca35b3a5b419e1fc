source /opt/signoff/sdc.tcl

# CLOCK
create_clock -name clk -period 10.0 [get_ports clk]

# DERATES
# On-chip variation, so that the clock path that launch and capture share is not derated against itself
set_operating_conditions -analysis_type on_chip_variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
# Every input is driven through a kit inv_2, as in the sequencer's unit bench
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports {clk rst_n sleep_req}]
# ready: both ports' synchroniser flops, the macro pin and 100 um of routing (20 fF, as in ready_sync)
set_load 0.025 [get_ports ready]
# retain: the header's gate (21 fF in ngspice at tt), four and2b inputs of the ports and 100 um of routing
set_load 0.050 [get_ports retain]

# INPUTS
# sleep_req and rst_n come from registers of the system on clk, whose tree is balanced to ours.
# 4 ns covers their clock-to-Q and the wire across the macro, and leaves 6 ns for the next state
# and the gate latch. No credit is taken for their clock-to-Q at hold.
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 4.0 [get_ports {sleep_req rst_n}]
set_input_delay {*}$outside -min 0.0 [get_ports {sleep_req rst_n}]

# OUTPUTS
# ready and retain are sampled on other clocks (the port synchronisers) or act on the header, so
# they are held to follow the clk edge at the pin within 3 ns. Wake-up at ss (about 44.7 ns at
# the worst phase against 50 ns) was measured with ready 0.95 ns after the edge, so this keeps
# 3 ns of that margin. retain falls a cycle before ready rises, and no access is taken before the
# second port edge after that, so 3 ns costs the rail no part of its recovery.
set_output_delay -clock clk -max 7.0 [get_ports {ready retain}]
set_output_delay -clock clk -min 0.0 [get_ports {ready retain}]
