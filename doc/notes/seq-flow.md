# The sequencer through the stock OpenROAD flow

The sequencer (rtl/tiadp10_seq.sv) is five dfrtp flip-flops behind one kit clock gate
(dlclkp_1) and about twenty gates. `make seq-flow` runs scripts/seq_flow.tcl, which takes it
through the kit's stock OpenROAD flow ($FLOW_HOME, platform sky130hd) to a routed layout,
times that layout at the slow and fast corners and prints the three figures of the rows
flow_violations, flow_slack_slow and flow_slack_fast. Everything it writes is under build/flow/.

## What the script does

- It empties results, logs, reports, objects and timing under build/flow/ and runs the flow's
  `make finish` with flow/seq/config.mk. The make output is in build/flow/flow.log. MAKEFLAGS is
  cleared first, so that variables on the project's make command line do not reach the flow.
- It stops if the routed netlist holds any lpflow, probe, clkdly, dlygate or dlymetal cell.
- It counts the violations in the detailed router's report (5_route_drc.rpt) and the nets in
  the antenna report after routing (drt_antennas.log). Both files are empty when clean, so each
  count must also equal the last count in the route log.
- It extracts the routed design twice with OpenRCX, with the PDK's max and min calibre rules
  and the via resistance of the platform's setRC.tcl.
- It times the routed netlist in OpenSTA once for each of four Liberty files, each loaded alone,
  with max RC at slow and min RC at fast. Each session reads flow/seq/constraint.sdc on the
  built tree, checks that every register is clocked by clk and that none is left clocked once
  the clock gate's CLK to GCLK arc is disabled, checks that every connected driver has
  parasitics, and takes the worst setup and hold slack. These include recovery and removal on
  rst_n and the gate's own setup and hold on GATE.
- It prints `violations`, `slack_slow_ns` and `slack_fast_ns`. A failed step, a missing report
  or a figure that cannot be read ends the script with exit status 1 and no figure.

The flow settings in config.mk:

- Synthesis reads the RTL through slang with `-nofsm`, as scripts/synth_seq.tcl does, and adds
  the same five dont_use patterns to the platform's own list. The flow applies that list in
  synthesis, placement, clock tree and repair.
- CORNERS = slow fast, with ss_n40C_1v60 and ff_n40C_1v95, the worse file of each pair, and
  HOLD_SLACK_MARGIN = 0.1 ns.
- The die is 60 by 60 um, so that the core holds two of the platform's met4 and met5 straps.
- SKIP_CTS_REPAIR_TIMING = 1 and flow/seq/post_cts.tcl, which sets `::clock_tree_built`, reads
  the SDC again so that the input budgets refer to the built tree, repairs timing and legalises.
  SEQ_SDC carries the SDC's path, because the flow unsets SDC_FILE after synthesis.
- NUM_CORES = 1. No step draws random numbers here (the router's OR_SEED is unset), and two runs
  of the same commit gave the same database at every step.

## Liberty corners

sky130_fd_sc_hd Liberty stops at 1.60 V, 1.95 V and 100 C, the points nearest the
specification's 1.62 V, 1.98 V and 125 C. The slow corner is timed with the worse of
ss_n40C_1v60 and ss_100C_1v60, and the fast one with the worse of ff_n40C_1v95 and
ff_100C_1v95. At 1.60 V the cells are slower cold than hot, so ss_n40C_1v60 sets both the slow
setup and the slow hold figure. At 1.95 V the cold file gives the shortest paths and sets the
fast hold figure.

## Constraints

| Constraint | Value | Reason |
|---|---|---|
| clk | 10 ns | 100 MHz |
| Derate | early 0.95, late 1.05 on cells and nets, on-chip variation | 5% derate of the signoff rows. The shared clock path is credited back |
| Input drivers | sky130_fd_sc_hd__inv_2 | As in the sequencer's unit bench |
| ready load | 25 fF | Two synchroniser flops, the macro pin and 100 um of routing (20 fF, as in ready_sync) |
| retain load | 50 fF | The header's gate (21 fF in ngspice at tt), four and2b inputs of the ports and 100 um of routing |
| sleep_req, rst_n input delay | max 4.0 ns, min 0 | Launched by system registers on clk, counted from the mean clock arrival at our registers. 4 ns covers their clock-to-Q and the wire, and leaves 6 ns for the next state and the gate latch. No credit for their clock-to-Q at hold |
| ready, retain output delay | max 7.0 ns, min 0 | Held to 3 ns after the clk pin edge. They are sampled on other clocks or drive the header, so only their delay after the edge matters |

rst_n is released without a synchroniser, so it carries the same input delay as sleep_req and is
timed by recovery and removal against clk. The 3 ns for the outputs follows from wake-up. The
wake bench at ss (43.75 ns, about 44.7 ns at the worst port phase, against 50 ns) had ready
0.95 ns after the edge, so 3 ns still leaves more than 3 ns of margin. retain falls a cycle before
ready rises, and no access is taken before the second port edge after that, so the rail keeps
more than a cycle to recover.

The clock gate is timed through its Liberty arcs. clk reaches every register through CLK to
GCLK, and GATE has its own setup and hold check against CLK, which the sleep_req path meets
with 3.9 ns to spare at slow.

## Results

Commit 3944b6c, `/usr/bin/time -v make seq-flow`, with other runs sharing the machine (load
average 8 on 8 cores). Commit 40a7c29, whose flow inputs are the same, gave the same database at
every step and the same figures in 75.6 s of wall time and 64.2 s of user time on a quieter
machine.


| Liberty | Parasitics | Setup slack (ns) | Hold slack (ns) |
|---|---|---|---|
| ss_n40C_1v60 | max RC | 0.229 | 0.174 |
| ss_100C_1v60 | max RC | 0.534 | 0.235 |
| ff_n40C_1v95 | min RC | 2.133 | 0.124 |
| ff_100C_1v95 | min RC | 2.119 | 0.143 |

| Figure | Value |
|---|---|
| violations | 0 (routing 0, antenna 0) |
| slack_slow_ns | 0.174 |
| slack_fast_ns | 0.124 |
| Wall time | 106.5 s |
| User time | 87.4 s |
| Peak memory | 590 MB (detailed routing) |

- The worst setup path at slow is retain, 2.77 ns after the clk pin edge against 3 ns. The
  clock reaches the registers 0.84 ns after the pin, through the clock gate and two levels of
  clkbuf_8.
- The worst hold check at both corners is the removal of rst_n. The flow put five hold buffers
  on rst_n to meet it, because its minimum input delay is zero.
- The detailed router started at 55 violations and ended at 0 after three more iterations.
  The antenna check found no violation after global or detailed routing.
- The design holds 41 cells besides fill and taps: the clock gate, five flip-flops, 22 gates,
  4 clock buffers and 9 buffers for repair and ports.

## Failures and fixes

1. The first flow run, with the outputs held to 2 ns after the clk edge (the unit bench's
   bound), left ready 0.20 ns short at ss_n40C_1v60. The tree's 0.84 ns, a 0.71 ns
   clock-to-Q and a buf_1 into 25 fF cannot fit, and a dfrtp_4 with a buf_4 did no better
   (its falling Q takes 1.08 ns). We set the bound to 3 ns from the wake-up margin above.
2. The first run of the script stopped at the annotation check on clkload0/X. That is a load
   cell of the tree whose output is open, and OpenSTA returns the string NULL for its net,
   which the check took for a net. The check now skips pins whose net is NULL.

## Open

- The unit bench (benches/unit_tiadp10_seq.sp) still holds ready and retain to 2 ns after the
  edge. That bound is for the Yosys netlist without a tree and is not what the routed design
  is held to.
- The SDC's set_operating_conditions does not survive the flow's write_sdc, so the stages after
  the floorplan repair without the shared-path credit. This errs on the safe side.
