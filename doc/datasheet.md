# tiadp10 datasheet

32-word by 8-bit dual-port SRAM hard macro, SKY130 (sky130A), 1.8 V (1.62 to 1.98 V, -40 to
125 C). Two independent synchronous ports, A and B, each read or write one word per rising edge
of their own clock, and both may work in the same row at once. The cell is a 10T dual-port cell
whose Y access devices run in the column direction, so the unaddressed word of a row stays in
hold: no dummy read, no write half-select, no read disturb. A PMOS header with a diode clamp keeps
the array on a lowered rail in retention, and a small sequencer on its own clock runs power-down
and a defined wake-up.

Every figure below names the run that made it and whether it comes from the model, the schematic
or the extracted layout. "Extracted" rows simulate Magic's extraction of the drawn array
(capacitance only) and of the kit's own layout of every standard cell, with every other block
from its schematic; the periphery is not drawn. CI is the clean-clone `.ci/run` of commit
364f594, which ran `signoff run` whole on each configuration in signoff/. The datasheet runs are
`make datasheet-runs`, started on commits 083d892 to 0a5d22c, on circuits from before the read
word line ended at t2 and the data registers were clocked only by writes, with the kit cells
from the kit's plain SPICE library, which has no junction areas and none of the cells' wiring
(notes on the datasheet curves and on kit-cell parasitics). They were not repeated, so their
figures (marked "datasheet runs") are of those circuits and that view, and their reads are
about a quarter fast.

## Pins

| Pin | Direction | Function |
|---|---|---|
| clka, clkb | in | Port clock. A rising edge starts an access. |
| ena, enb | in | Access enable, registered at the edge together with the port's copy of ready |
| wea, web | in | 1 writes, 0 reads |
| addra[4:0], addrb[4:0] | in | [4:1] selects the row, [0] the word of the row |
| dina[7:0], dinb[7:0] | in | Write data |
| douta[7:0], doutb[7:0] | out | Read data, held until the port's next read, also through its own writes |
| clk | in | Sequencer clock, 100 MHz |
| rst_n | in | Sequencer reset, low while the supply ramps |
| sleep_req | in | 1 requests retention, 0 wake-up; synchronous to clk |
| ready | out | 1 while accesses are accepted |
| vdd, vss | supply | 1.8 V supply and ground |

## Read and write

A rising edge registers en, we and the address, and on a write the data, and starts a
self-timed access: the decoders settle, the precharge lets go and the word line rises at tap t1
of the port's delay chain; a dummy word line started from t1 fires the sense amplifier (sae); a
read's word line falls at t2, with sae, and a write's at t3, and the bit-lines are restored. The
data registers are clocked only by a write, so din may toggle freely during reads, and we
needs the setup of en. The access does not depend on the clock's duty cycle. Edges must be at
least the shortest cycle apart. At ss, 1.62 V, -40 C, a second edge 1.40 ns after the first is
registered over the access in flight and corrupts it (second_edge fails at ss with 3 wrong bits
in CI and is listed in signoff/pending); at ff, 1.98 V, 125 C the same edge is ignored and the
registers hold.

| Figure | tt, 1.8 V, 25 C | ss, 1.62 V, -40 C | ss, 1.62 V, 125 C | Source, run |
|---|---|---|---|---|
| Read clock-to-Q, clka at 50% to the last dout bit at 90% (rising) or 10% (falling) | 3.018 ns | 4.846 ns | 4.623 ns | extracted; tt: CI (model bench's reference read), ss: CI (read_cq) |
| Write time, clka at 50% to the last cell flipped | 2.481 ns | 3.896 ns | 3.932 ns | extracted; tt: `make datasheet-runs DATASHEET_RUNS=access_tt_1v80_25c` on 484ae76 (access bench, 126 s of user time, 3.5 GB; its read 2.997 ns), ss: CI (write_time) |
| Shortest cycle tested | 10 ns | 10 ns | 10 ns | every transistor bench runs 10 ns cycles |

Read clock-to-Q at the other corners, from the model bench's reference read in CI (extracted):
ff 1.98 V 125 C 2.434 ns, sf 1.62 V 125 C 3.706 ns, fs 1.62 V -40 C 3.677 ns, and ss 1.62 V
-40 C 4.832 ns.

Inputs are driven in every bench from 2 ns before the edge until 2 ns before the next one, through
a kit inverter. Each dout is loaded by a kit inv_1 and 10 fF in every bench, and the timing and
power figures are for that load. The model bench's read-path block run, which gives T_OUT, loads
its dout with 10 fF more (note on the timed model). Setup and hold times were not characterised, and no Liberty view
is shipped. Inputs that a kit flop launches on the same port clock edge, with no delay added, are
registered wrongly at ss and ff, because the input registers are clocked after the pin's edge.

![Read clock-to-Q against temperature, ss](plots/access_tcq_ss.png)
![Read clock-to-Q against temperature, tt](plots/access_tcq_tt.png)

The two plots are from `make datasheet-runs` (access bench, extracted array_crit, one
`signoff sim` a point, plain kit netlists, so about a quarter fast; note on the datasheet
curves).

## Collisions

Two accesses overlap when both ports' word-line pulses can be high at once. The word line of an
access is high from T_CLK + T_WL to T_CLK + T_WL_OFF after its edge: 1.87 to 2.72 ns at tt and
3.08 to 4.37 ns at ss (model bench in CI, read_path runs: schematic periphery and extracted kit
cells with the extracted loads lumped), so edges closer than about 0.85 ns at tt and 1.29 ns at
ss overlap.

| Case | Behaviour |
|---|---|
| Both ports read the same word | Both read correct data. |
| One port writes a word that the other reads in an overlapping access | The write completes. The read data are undefined. |
| Both ports write the same word in overlapping accesses | The stored word is undefined. The system must avoid it. |
| The two ports access different words of one row | Both correct, at every clock offset tested (-2 to +2 ns) |

The timed model (model/tiadp10.sv) warns on each collision and returns X wherever data are
undefined. The transistor benches hold the table: same_row (every corner), clock_offset (ss,
fs), collision (fs, ss) and collision_mismatch (fs, 30 samples), all with 0 wrong bits in CI.

## Sleep and wake-up

| State | ready | Header | Next |
|---|---|---|---|
| RESET | 0 | on | WAKE when rst_n is high |
| WAKE | 0 | on | ACTIVE after one cycle |
| ACTIVE | 1 | on | DRAIN when sleep_req is 1 |
| DRAIN | 0 | on | RETAIN after two cycles; ACTIVE at the next edge if sleep_req falls |
| RETAIN | 0 | off | WAKE when sleep_req is 0 |

- The system quiesces both ports before it raises sleep_req. Each port copies ready at its own
  clock edge and takes an access only if that copy was high, so an access is either complete or
  not started. An access while ready is low is ignored, leaving the array and dout as they were.
- The header turns off two sequencer cycles after ready falls. In RETAIN the clamp holds vdda
  about a threshold below vdd, the port clocks are blocked at the macro's input and only the
  sequencer's clock gate toggles.
- Wake-up: sleep_req falls, the next clk edge enters WAKE and turns the header on, vdda is back
  within 10 mV of vdd 3.0 ns later (ss, -40 C, read from the waveform of the wake record below,
  extracted full array, plain kit netlists), ready rises at the following edge, a port's copy of
  ready is taken at its next edge and the first read at the one after. From the request to the
  first correct read: 46.41 ns at ss, 1.62 V, -40 C, with sleep_req and the port clocks at their
  worst phases (CI, wake_up; extracted full array; note on wake-up at its worst phase).

![Wake-up waveform](plots/wake_ss.png)

The waveform is from the record copy of the wake bench (`make datasheet-runs`, extracted full
array, ss, 1.62 V, -40 C, plain kit netlists and the phases of that view).

## Rows of the specification

Limits are the specification's. The margin is the distance to the limit as a share of it.

| Row | Limit | Figure | Margin | Corner | Source | Run |
|---|---|---|---|---|---|---|
| pattern_tt: every word written and read back on both ports | 0 bits | 0 of 256 | | tt | extracted full array | CI |
| same_row: A writes one word while B reads the other word of the row, then the roles swap | 0 bits | 0 at each corner | | tt, ss, ff, sf, fs | extracted array_crit | CI |
| read_cq: read clock-to-Q | at most 5 ns | 4.846 ns (-40 C), 4.623 ns (125 C) | 3.1% | ss, 1.62 V | extracted array_crit | CI |
| read_cq_stretch (gates nothing) | at most 4 ns | missed: 4.846 ns (-40 C), 4.623 ns (125 C) | | ss, 1.62 V | extracted array_crit | CI |
| write_time | at most 4 ns | 3.896 ns (-40 C), 3.932 ns (125 C) | 1.7% | ss, 1.62 V | extracted array_crit | CI |
| hold_snm: unselected-column cell of an active row, mean - 3 sigma | at least 200 mV | 612.7 mV, 50 samples | 206% | tt, 1.62 V | schematic cell | CI |
| retention_current | at most 20 uA | 4.13 uA | 79% | ff, 1.98 V, 125 C | extracted full array | CI |
| retention_data | 0 bits | 0 of 272 at each corner | | tt, ss, ff, sf, fs | extracted full array | CI |
| wake_up: request to the first correct read | at most 50 ns | 46.41 ns, worst phases | 7.2% | ss, 1.62 V, -40 C | extracted full array | CI |
| power: A writes, B reads random data at 100 MHz | at most 1.5 mW | 1.4486 mW, 16 cycles | 3.4% | tt | extracted full array | CI |
| model_tcq: model against the extracted read | at most 15% | 2.81% (ff); 1.72, 0.12, 1.43, 1.13% at tt, ss, sf, fs | 81% | every corner | model against extracted array_crit | CI |
| seq_bench: sequencer bench around the model | 0 failures | 0 | | logic | model with the sequencer's RTL | CI |
| seq_reset: unknown outputs after reset | 0 | 0 | | logic | RTL and synthesised netlist, Icarus | CI |
| flow_violations | 0 | 0 | | sky130hd | stock OpenROAD flow | CI |
| flow_slack_slow, 5% derate | at least 0 ns | 0.174 ns | | ss_n40C_1v60 (worse of it and ss_100C_1v60) | routed sequencer | CI |
| flow_slack_fast, 5% derate | at least 0 ns | 0.124 ns | | ff_n40C_1v95 (worse of it and ff_100C_1v95) | routed sequencer | CI |

The project's own rows, which hold the circuits to their design rules:

| Row | Limit | Figure | Corner | Source | Run |
|---|---|---|---|---|---|
| model_tcq_defaults: the model with its own tt defaults against the extracted read | at most 15% | 1.75% | tt | model against extracted array_crit | CI |
| power_toggle: the costliest pattern found with one writer and one reader | at most 1.5 mW | missed: 1.6125 mW, in signoff/pending | tt | extracted full array | CI |
| power_toggle_reads: reads, every cell and the writing port's dout | 0 bits | 0 of 392 | tt | extracted full array | CI |
| sense_split: split at sae | at least 104 mV | 362.9 mV (fs); 517.4, 442.4 mV at ff, sf | ff, sf, fs | one column with extracted wiring | CI |
| sense_resolve | 0 | 0 | ff, sf, fs | one column with extracted wiring | CI |
| sense_tail_margin: isolation off to tail on, at the devices' thresholds | at least 20 ps | 59.7 ps (ff); 155.0, 169.7 ps at sf, fs | ff, sf, fs | one column with extracted wiring | CI |
| sense_tail_margin_ff_cold | at least 20 ps | 84.1 ps | ff, -40 C | one column with extracted wiring | CI |
| sense rows at tt and ss | as above | split 409.5, 362.9 mV; tail margin 120.8, 249.3 ps; 0 errors | tt, ss | one column with extracted wiring, plain kit netlists | make sense-records, circuits of d33fef9 |
| clock_offset | 0 bits | 0 | ss, fs | extracted array_crit | CI |
| disturb | 0 bits | 0 | sf, fs | extracted array_crit | CI |
| second_edge | 0 bits | missed at ss: 3 bits (0 at ff), in signoff/pending | ss, ff | extracted array_crit | CI |
| collision | 0 bits | 0 | fs, ss | extracted array_crit | CI |
| sleep_entry_tt | 0 bits | 0 of 196 | tt | extracted array_crit | CI |
| ready_sync, ready_sync_late | 0 runs, at most 20 ps | 0 of 25, 3.13 ps | ss | port_ctrl schematic, extracted kit cells | CI |
| row_decode, row_decode_margin | 0, at least 0.3 ns | 0, 0.512 ns (ss) | every corner | row decoder schematic | CI |
| y_line_margin | at least 0.1 ns | 0.345 ns | ff | one port's timing, extracted loads | CI |
| y_line_margin_ff_cold | at least 0.1 ns | 0.273 ns | ff, -40 C | one port's timing, extracted loads | CI |
| y_line_hold | 0 accesses | 0 | ff | one port's timing, extracted loads | CI |
| Y-line rows at tt, ss, sf, fs | as above | lead 0.331 to 0.534 ns, 0 accesses | tt, ss, sf, fs | one port's timing, extracted loads, plain kit netlists | make y-decoder-records, circuits of d33fef9 |
| hold_snm_sf | at least 200 mV, mean - 3 sigma | 533.3 mV, 30 samples | sf, 1.62 V, 125 C | schematic cell | CI |
| sense_mismatch, collision_mismatch, disturb_mismatch | 0 bits in every sample | 0 in each of 30 samples | ss, fs, sf | slices with extracted wiring | CI |

## Beyond the rows

| Figure | Value | Source, run |
|---|---|---|
| Area, drawn array with its dummy ring, buses and straps | 6828.6 um2 (4515.8 um2 of tiles, 35.28 um2 a pair) | layout; CI (array.toml) |
| Area, sequencer | 60 by 60 um die, 41 cells besides fill and taps | stock OpenROAD flow; CI (seq_flow) |
| Area of the macro | not known: the periphery is not drawn | |
| Supply current in retention, tt, 1.8 V, 25 C, every clock running | 2.09 uA | extracted full array; CI (retention at tt) |
| Supply current in retention, tt, 1.8 V, -40 / 85 / 125 C | 0.517 / 1.004 / 1.302 uA | extracted full array, plain kit netlists; datasheet runs |
| Leakage, tt, 1.8 V, 25 C: the whole macro in ACTIVE with every clock stopped, inputs held | 0.0106 uA (10.6 nA), mean from 10 to 30 ns after the operating point, every cell kept and both douts held | extracted full array, plain kit netlists; record run `make leakage-record` on commit 4e1a2c6 (143 s of user time, 4.2 GB) |
| Energy per write, tt, every data bit toggling and the word flipping, with its clock and registers | 8.26 pJ | port A's branches of the split copy, record run power_toggle_split on the circuits of commit 2527608 (note on power); schematic periphery, extracted array and kit cells |
| Energy per read, tt, every dout bit toggling | 7.01 pJ | port B's branches of the same run |
| Power with both ports writing at 100 MHz, tt, beyond the specification's condition of one writer and one reader | up to 1.527 mW (seven words in turn on each port, every cell flipping, the ports on neighbouring Y lines, clkb 1.6 ns behind clka) | record runs of make power-toggle-cases on the circuits of d33fef9 (note on power); schematic periphery, extracted array, plain kit netlists, so low |
| Energy per access, tt, random data, A writing and B reading at 100 MHz | 7.24 pJ (1.4486 mW over two accesses each 10 ns) | CI (power); schematic periphery, extracted array and kit cells |

The retention current is the mean supply current over two clock periods with every clock
running, so it holds the charge of the clock gate and input edges as well as leakage. On the
plain kit netlists the macro drew 10.6 nA in ACTIVE with the clocks stopped, against 0.985 uA in
retention with them running, about a hundredth. The leakage window is 20 ns long and was not
extended to check that no preset node was still settling.

![Retention current against temperature](plots/retention_iddq.png)

The plot is from `make datasheet-runs` (extracted full array, plain kit netlists).

## Cell

The hold SNM of an unselected-column cell in an active row is 592.6 mV nominal at sf, 1.62 V,
125 C, the corner of the lowest nominal figure; the spec row at tt, 1.62 V with 50 mismatch
samples and the own row at sf with 30 samples are in the tables above.

![Butterfly curves at sf](plots/snm_butterfly_sf.png)

The butterfly is from the snm bench (one schematic cell, `make datasheet-runs`).

![Drawn array](layout_array.png)

## Model

model/tiadp10.sv is the timed SystemVerilog model. Its read clock-to-Q is
T_CLK + T_SAE + T_SENSE + T_OUT, its write time T_CLK + T_WL + T_FLIP, and it checks the split at
sae, I_CELL (T_SAE - T_WL) / C_BL, against the 104 mV the sense amplifier needs. Its defaults are
the tt terms of the model bench in CI, with every kit cell extracted, and the model bench measures
the terms at each corner (note on the timed model). Give it the terms of the corner at hand as
parameters.

## Generated files

The plots in doc/plots/ are written by scripts/datasheet_plots.tcl (`make datasheet-plots`) from
the runs of `make datasheet-runs`; doc/layout_array.png by scripts/render_layout.py
(`make plots`).
