# tiadp10

tiadp10 is a 32-word by 8-bit dual-port SRAM hard macro for SKY130 at 1.8 V (1.62 to 1.98 V,
-40 to 125 C). Ports A and B each read or write one word per rising edge of their own clock,
and both may work in the same row at once. The cell is a 10T dual-port cell whose Y access
devices run in the column direction, so the word of a row that is not addressed stays in hold.
A PMOS header with a diode clamp holds the array on a lowered rail in retention, and a small
sequencer handles power-down and a defined wake-up.

```
              clka ena wea addra dina           clkb enb web addrb dinb
                      |                                  |
            +---------v---------+              +---------v---------+
            | port A periphery  |              | port B periphery  |
            | port_ctrl, chain, |              | port_ctrl, chain, |
            | row and Y decoder |              | row and Y decoder |
            | precharge, write  |              | precharge, write  |
            | driver, sense amp |              | driver, sense amp |
            +----+---------+----+              +----+---------+----+
                 | awl, ay | abl, ablb              | bwl, by | bbl, bblb
            +----v---------v------------------------v---------v----+
            |        array: 16 rows x 8 pairs of dp10_cell         |
            +---------------------------^--------------------------+
                                        | vdda
  clk rst_n sleep_req --> tiadp10_seq --+--> retention_switch (vdd to vdda)
                              |
                            ready
```

## Blocks

| Block | File | Function |
|---|---|---|
| dp10_half, dp10_cell | spice/dp10_half.spice, spice/dp10_cell.spice | Storage cell with four Y devices, as two mirrored halves |
| dp10_pair | spice/dp10_pair.spice | Two cells and the four shared word-line devices |
| dp10_wires, dp10_load | spice/dp10_wires.spice, spice/dp10_load.spice | Tile wire loads with line coupling, load tile of array_crit |
| array, array_crit | build/spice, from scripts/gen_array.tcl | Full array, and real cells on row 15 and bit 7 only |
| dp10_pair_drawn, dp10_load_drawn | spice/ | The tiles' devices without wire loads, for LVS of the drawn arrays |
| array, array_crit layout | layout/array.tcl, build/layout by make layout | Drawn arrays in Magic, each with its own analog configuration |
| array, array_crit extracted | build/spice/pex by make pex, from scripts/drop_shorted.tcl | Magic's extraction that the macro's benches simulate, less the dummy ring's transistors with all four terminals on vss |
| dp10_column_wires | spice/dp10_column_wires.spice | Extracted wiring of one column, for the sense bench and the mismatch slices |
| precharge, write_driver, sense_amp, delay_chain | spice/ | Column circuits and access timing |
| dummy_wordline | spice/dummy_wordline.spice | Dummy row per port whose far end times the sense enable |
| row_decoder, y_decoder | spice/ | Static NAND decoders, break-before-make Y drivers |
| port_ctrl, periphery | spice/ | Clock blocking, ready synchroniser, edge lockout, registers, pulses, output latches |
| retention_switch | spice/retention_switch.spice | Header and clamp of the array rail |
| tiadp10_seq | rtl/tiadp10_seq.sv | Sequencer, synthesised by Yosys and simulated as kit cells |
| tiadp10 | spice/tiadp10.spice | Top level |
| tiadp10 model | model/tiadp10.sv | Timed SystemVerilog model with the sequencer's RTL, the collision table and the protocol checks |
| sequencer layout | flow/seq/, scripts/seq_flow.tcl | The sequencer through the kit's stock OpenROAD flow (routed, not joined to the macro) |

## Results

Every figure below is from the clean-clone `.ci/run` of commit 364f594, with an empty HOME, which
ran the whole `signoff run` of each configuration in signoff/ and ended with exit status 0. The
two array configurations are SIGNOFF PASS. tiadp10.toml is SIGNOFF OPEN: every row of the
specification is met and its three planted faults are caught, and the two own rows that it
misses, power_toggle and second_edge, are in signoff/pending. The transistor rows run on Magic's
extraction of the drawn arrays (capacitance only, less the dummy ring's transistors whose
terminals are all on vss) and on Magic's extraction of the kit's own layout of every standard
cell (junction areas and the cell's wiring, note on kit-cell parasitics), with the other blocks
from their schematics; signoff's table calls every row "met on the schematic" because each
extraction is named as the cell's own netlist. The sense bench and the mismatch slices carry the
extracted wiring of one column as capacitors (spice/dp10_column_wires.spice). model_tcq compares
the timed model, run in Icarus with terms from block runs, against a read of the extracted
array_crit. The margin is the distance to the limit as a share of the limit. The datasheet
gives the same rows with their sources and the macro's other figures.

| Row | Limit | Figure | Margin | Corners |
|---|---|---|---|---|
| pattern_tt | 0 bits | 0 of 256 | | tt |
| same_row | 0 bits | 0 of 126 at each corner | | tt, ss, ff, sf, fs |
| read_cq | at most 5 ns | 4.846 ns (-40 C), 4.623 ns (125 C) | 3.1% | ss, 1.62 V |
| read_cq_stretch (gates nothing) | at most 4 ns | missed: 4.846 ns (-40 C), 4.623 ns (125 C) | | ss, 1.62 V |
| write_time | at most 4 ns | 3.896 ns (-40 C), 3.932 ns (125 C) | 1.7% | ss, 1.62 V |
| hold_snm | at least 200 mV, mean - 3 sigma | 612.7 mV, 50 samples (one cell) | | tt, 1.62 V |
| retention_current | at most 20 uA | 4.13 uA | 79% | ff, 1.98 V, 125 C |
| retention_data | 0 bits | 0 of 272 at each corner | | tt, ss, ff, sf, fs |
| wake_up | at most 50 ns | 46.41 ns, at the worst phases of sleep_req and of the port clocks | 7.2% | ss, 1.62 V, -40 C |
| power | at most 1.5 mW | 1.4486 mW, 16 cycles of random traffic | 3.4% | tt |
| model_tcq | at most 15% | 2.81% at ff; 1.72, 0.12, 1.43 and 1.13% at tt, ss, sf and fs | 81% | every corner |
| seq_bench | 0 failures | 0 | | logic, around the model |
| seq_reset | 0 unknowns | 0, RTL and synthesised netlist | | logic |
| flow_violations | 0 | 0 (routing and antenna) | | stock OpenROAD flow, sky130hd |
| flow_slack_slow | at least 0 ns | 0.174 ns (hold, ss_n40C_1v60) | | 5% derate |
| flow_slack_fast | at least 0 ns | 0.124 ns (hold, ff_n40C_1v95) | | 5% derate |

The project's own rows, from the same run:

| Row | Limit | Figure | Corners |
|---|---|---|---|
| model_tcq_defaults | at most 15% | 1.75%, the model with its own tt defaults | tt |
| power_toggle | at most 1.5 mW | missed: 1.6125 mW (seven-word flip pattern with the reader's din toggling, clkb 1.8 ns behind clka), in signoff/pending | tt |
| power_toggle_reads | 0 bits | 0 of 392 (128 read bits, 256 cells, the writing port's 8 dout bits held) | tt |
| sense_split | at least 104 mV | 362.9 mV at the worst corner (fs); 517.4 and 442.4 mV at ff and sf | ff, sf, fs |
| sense_resolve | 0 | 0, with doutb held within a quarter of vdd of 0 through port B's own write | ff, sf, fs |
| sense_tail_margin | at least 20 ps | 59.7 ps at the worst corner (ff); 155.0 and 169.7 ps at sf and fs | ff, sf, fs |
| sense_tail_margin_ff_cold | at least 20 ps | 84.1 ps | ff, -40 C |
| clock_offset | 0 bits | 0 | ss, fs |
| disturb | 0 bits | 0 | sf, fs |
| second_edge | 0 bits | missed at ss: 3 bits (0 at ff), in signoff/pending | ss, ff |
| collision | 0 bits | 0 | fs, ss |
| sleep_entry_tt | 0 bits | 0 of 196 | tt |
| ready_sync, ready_sync_late | 0 runs, at most 20 ps | 0 of 25, 3.13 ps | ss |
| row_decode, row_decode_margin | 0, at least 0.3 ns | 0, 0.512 ns at the worst corner (ss) | every corner |
| y_line_margin | at least 0.1 ns | 0.345 ns | ff |
| y_line_margin_ff_cold | at least 0.1 ns | 0.273 ns | ff, -40 C |
| y_line_hold | 0 accesses | 0 | ff |
| hold_snm_sf | at least 200 mV, mean - 3 sigma | 533.3 mV, 30 samples | sf, 1.62 V, 125 C |
| sense_mismatch | 0 bits in every sample | 0 in each of 30 samples | ss |
| collision_mismatch | 0 bits in every sample | 0 in each of 30 samples | fs |
| disturb_mismatch | 0 bits in every sample | 0 in each of 30 samples | sf |

The verdict of tiadp10.toml is SIGNOFF OPEN: every row of the specification passes, the
stretch row is printed as missed and gates nothing, its three planted faults are caught (the row
decoder fault by row_decode, the DRAIN fault by seq_bench and the t1-stage fault by read_cq;
note on the planted faults), and what fails is on the open list. The open items in
signoff/pending are power_toggle and second_edge, which the kit cells' extracted layouts moved
past their limits (note on kit-cell parasitics), the CPU and wall time of CI (ci_cpu) and the
power margin aimed at for the drawn periphery (power_margin). The mismatch rows run on slices of
the array, described in the note on mismatch slices. The sense rows at tt and ss and the Y-line
rows at tt, ss, sf and fs are recorded runs (below).

The drawn arrays (doc/layout.md) have their own configurations, both SIGNOFF PASS in the same run:

| Figure | array | array_crit |
|---|---|---|
| DRC (KLayout deck and Magic) | 0 errors | 0 errors |
| LVS | match | match |
| Area | 6828.6 um2 (4515.8 um2 of tiles, the rest the dummy ring, buses and straps) | 6828.6 um2 |
| Extracted wiring capacitance (doc/layout.md; the layout has not changed since) | 3387.2 fF | 2680.2 fF |
| read_current, farthest cell, at least 8.3 uA (extracted) | 58.47 uA at ss | 58.61 uA at ss, 61.14 uA at fs |

The layout fault, a bit-line via moved onto the neighbouring track, is caught by LVS of array.

### Recorded runs outside CI

Each on the extracted arrays where the bench uses one, with the other blocks from their
schematics, `signoff sim` one corner at a time. Runs before commit fb5c368 simulated the kit cells
from the kit's plain SPICE library, without junction areas or wiring, and each such entry says
"plain kit netlists"; none of those was repeated on the extracted view unless the list says so.

- The wake phase searches at ss (`make wake-phases`, circuits of 3f5ff1f, kit cells extracted)
  that place the wake bench's stimulus (note on wake-up at its worst phase).
- Power split by block (`make power-split`, circuits of 2527608, kit cells extracted): the row's
  pattern 1.6006 mW and random traffic 1.4484 mW (note on power).
- Access at tt, 1.8 V, 25 C (`make datasheet-runs DATASHEET_RUNS=access_tt_1v80_25c`, circuits
  of 484ae76, kit cells extracted): read 2.997 ns, write 2.481 ns, 0 of 32 wrong.
- The long records on the model with its present tt defaults: March C- on both ports (2560
  reads) and 10,000 random cycles with 1601 collisions (8993 reads), 0 errors each.
- The sense bench at tt and ss (`make sense-records`, circuits of d33fef9, plain kit netlists):
  split 409.5 and 362.9 mV, tail margin 120.8 and 249.3 ps, 0 errors (note on the sense tail
  margin).
- The Y decoder's unit deck at tt, ss, sf and fs (`make y-decoder-records`, circuits of
  d33fef9, plain kit netlists): lead 0.331 to 0.534 ns, 0 errors (note on Y-line load).
- Power (note on power), circuits of d33fef9 and a325157, plain kit netlists: every pattern
  searched with one writer and one reader (1.3000 to 1.4526 mW), both ports writing (1.4355 to
  1.5269 mW, beyond the specification's condition), and the split by block of the row's pattern.
- The datasheet's curves (note on the datasheet curves), on circuits before the read word line
  ended at t2, plain kit netlists: read clock-to-Q and write time at ss and tt at 1.62, 1.8 and
  1.98 V and -40, 25 and 125 C (ss read 2.27 to 3.73 ns, tt 1.97 to 3.02 ns), retention current
  at ff, 1.98 V and tt, 1.8 V from -40 to 125 C, the wake waveform, and the butterfly at sf
  (592.6 mV nominal).
- Slips tried for the planted circuit fault (note on the planted faults), plain kit netlists,
  and the slip planted now, on the extracted view.
- ready_sync at ff and tt, circuits of e15b7ee, plain kit netlists (note on ready sampled into
  each port clock): 0 errors, 1.33 and 1.32 ps late.
- Access at the crossings of supply and temperature, circuits of e15b7ee, plain kit netlists
  (Crossings): read 2.59 to 3.75 ns and write 2.13 to 3.22 ns.

## Cost of each bench

Each run is one ngspice thread. The time is the elapsed time that ngspice reports for the whole
run (parsing, operating point and transient), and the memory is its peak program size, as
scripts/run_costs.tcl prints them after each `signoff run`, in the clean-clone CI of 364f594 with
four simulations at once on eight cores, every kit cell simulated from its extracted layout.
ngspice's elapsed time grows with the load of the machine, and the same decks have varied by a
fifth between CI runs. The model bench's figures are the sums of its four ngspice runs, from
their logs.

| Bench | Netlist | Time per run (s) | Peak memory (MB) |
|---|---|---|---|
| pattern | extracted full array | 817 (tt) | 4156 |
| power | extracted full array, 16 cycles | 642 (tt) | 4157 |
| power_toggle | extracted full array, 14 cycles | 811 (tt) | 4179 |
| retention | extracted full array | 129 (tt), 126 (ss), 126 (ff), 125 (sf), 127 (fs) | 4172 |
| wake | extracted full array | 147 (ss) | 4157 |
| same_row | extracted array_crit | 154 (tt), 151 (ss), 144 (ff), 143 (sf), 150 (fs) | 3486 |
| offset | extracted array_crit | 140 (ss), 147 (fs) | 3486 |
| disturb | extracted array_crit | 116 (sf), 104 (fs) | 3486 |
| second_edge | extracted array_crit | 68 (ss), 69 (ff) | 3486 |
| collision | extracted array_crit | 289 (ss), 282 (fs) | 3489 |
| access | extracted array_crit | 120 (ss -40), 107 (ss 125) | 3486 |
| sleep_entry | extracted array_crit | 228 (tt) | 3488 |
| model | block runs and a read of the extracted array_crit | 104 (tt), 110 (ss), 101 (ff), 113 (sf), 118 (fs) | 3486 |
| sense | one column of each port, extracted wiring | 193 (ff), 293 (ff -40), 163 (sf), 175 (fs) | 1893 |
| ready_sync | port_ctrl, 25 transients | 849 (ss) | 901 |
| unit_y_decoder | one port's timing, row and Y decoders, extracted loads | 116 (ff), 168 (ff -40) | 1573 |
| unit_row_decoder | row decoder | 10 to 11 at each corner | 371 |
| snm | one cell, 80 samples | 1.2 a sample | 37 |
| sense_mismatch | column slice, 30 samples | 2.2 a sample | 232 |
| collision_mismatch | column slice, 30 samples | 2.8 a sample | 434 |
| disturb_mismatch | row slice, 30 samples | 2.6 a sample | 300 |
| read (array) | extracted full array | 98 (ss) | 2867 |
| read (array_crit) | extracted array_crit | 58 (ss), 58 (fs) | 2201 |

The 207 runs of tiadp10.toml summed 129.9 minutes, and the faults took 231 s of wall time. CI
printed for the whole of `make test` a wall time of 2588 s (43.1 minutes) and a user time of
8841 s (147.3 minutes), and the least memory available during the signoff runs was 7.25 GB.
Per configuration: tiadp10.toml 2388 s wall and 8574 s user, array.toml 115 s and 122 s,
array_crit.toml 65 s and 125 s. The ngspice time is about a tenth more than the 117.3 minutes
of the CI of 862eca2 on the kit's plain netlists, most of the rise in ready_sync, sense and the
Y decoder's deck; each is one run, and runs have varied by a fifth. That is over
both the 120 CPU-minutes that CI may spend and the 105 and 30 minutes held for today's rows, so
ci_cpu stays open in signoff/pending (note on CI cost).

## Use

The tools needed are ngspice, Magic, Yosys (with read_slang), Icarus Verilog, Tcl, OpenROAD with
its stock flow under `$FLOW_HOME` (platform sky130hd), and `signoff`, the project's sign-off
command, which also runs Netgen and KLayout for the drawn arrays, with the sky130A kit under
`$PDK_ROOT`. `make datasheet-plots` also needs gnuplot (Debian's gnuplot-nox); CI does not draw
the plots.

```
make            # build every view: arrays, their extraction, sequencer netlist, bench stimuli
make test       # tests, then signoff run on each configuration in signoff/
make sim BENCH=same_row CORNER=ss   # one bench at one corner while designing
make crossings  # each block's shortest bench at the supply and temperature crossings
make plots      # the layout pictures in doc/, from the drawn arrays
make power-seeds         # random power: 60 cycles of the row's seed, 40 of another seed
make power-split         # the row patterns on a copy of the top level with a supply branch per block
make power-toggle-cases  # the toggle pattern with port B writing, other clock offsets, other patterns
make ready-sync-records  # ready_sync at ff and tt, the corners that CI leaves out
make y-decoder-records   # the Y decoder's unit deck at tt, ss, sf and fs, the corners that CI leaves out
make sense-records       # the sense bench at tt and ss, the corners that CI leaves out
make wake-phases         # the worst phases of sleep_req against clk and of the port clocks against ready
make seq-bench           # the sequencer's self-checking bench around the timed model
make seq-reset           # the reset test in Icarus, RTL and synthesised netlist
make seq-flow            # the sequencer through the stock OpenROAD flow, slow and fast corners
make test-model          # short tests of the model's timing arithmetic
make model-records       # March C- and 10,000 random cycles on the model, against a reference memory
make datasheet-runs      # the runs behind the datasheet's curves (about 90 CPU-minutes)
make datasheet-plots     # the PNGs in doc/plots/ from those runs
make leakage-record      # standby current in ACTIVE with every clock stopped, tt
```

`make signoff` starts as many runs at once as the cores allow and as leave 3 GB free with 4.2 GB
a run and 1 GB for the system (JOBS, four on 8 cores and 24 GB, two on 2 cores), prints each
configuration's wall and user time, and prints the least free memory that it saw during the
runs. The record targets run outside CI, one full-array run of about 4 GB at a time, and their
results are in the notes named in the Makefile.

`.ci/run` is what CI runs. It calls `make test`, prints the wall and user time of the whole of
it, and prints signoff/pending. The last line of `signoff run` gives the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the open list in
signoff/pending.

## Documents

- doc/datasheet.md: pins, timing, collisions, sleep and wake-up, every row with its run, area,
  retention current and energy, and the plots
- doc/design_review.rst: the review of the plan, with the run that covers each finding
- doc/notes/: a short note on each design failure met, with its cause and fix
- doc/read_path.md: the read path, its timing rules and the benches that check them
- doc/crossings.md: each block's shortest bench at the supply and temperature crossings
- doc/layout.md: the drawn tile and arrays, their checks, and the extracted wiring against the estimate
