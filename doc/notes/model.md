# Timed model and its bench

model/tiadp10.sv is the macro's timed SystemVerilog model. It carries both ports, the collision
table of the architecture (Collisions), the sequencer's own RTL, the port clocks blocked in
RETAIN, each port's ready copy taken at its own edge, the edge lockout, and X wherever data are
undefined. An access that a port takes while its ready copy is low is ignored and counted in
protocol_errors, with a warning.

## Timing equations

| Figure | Equation |
|---|---|
| Read clock-to-Q | T_CQ = T_CLK + T_SAE + T_SENSE + T_OUT |
| Write time | T_WRITE = T_CLK + T_WL + T_FLIP |
| Split at sae | V_SPLIT = I_CELL (T_SAE - T_WL) / C_BL, against V_SPLIT_MIN = 104 mV |
| Word-line window | [edge + T_CLK + T_WL, edge + T_CLK + T_WL_OFF], for collisions |
| Lockout | an edge before edge + T_CLK + T_IDLE is ignored |
| Wake-up | the sequencer's cycles, vdda back T_RAIL after the header turns on, two port edges, then T_CQ |

T_CLK runs from the clock pin to go, T_SAE from go to sae (the chain to t1, the dummy word line,
the development chain, the sae gate and buffer), T_SENSE from sae to the sense amplifier's
output at 50%, and T_OUT from there to dout at 90% of vdd, which is where the access bench
counts a rising bit as settled. T_WL runs from go to the accessed word line at 50%. A split
below 104 mV (twice the 27 mV 3-sigma offset of the sense amplifier plus 50 mV of coupled
aggressor edges) is reported once, and every read then returns X.

The defaults in the model are the terms of the model bench's tt run below. T_RAIL is not
measured by the model bench: its 3.0 ns is read from the wake record at ss, -40 C (note on the
datasheet curves, kit cells from the kit's plain netlists), where vdda comes within 10 mV of vdd
3.0 ns after the clk edge that turns the header on.

## Model bench

`signoff run` runs the model bench (scripts/model_bench.tcl, a command bench whose cell list
holds every leaf block, the extracted array_crit and every kit cell that its decks use) at each of
the five corners. signoff's netlist gives each kit cell as Magic's extraction of the kit's layout,
and the bench fails if a deck names a kit cell that the netlist does not define. At the corner
being judged it:

1. reads the extracted capacitance of abl7, ablb7, awl15, ay0 and ay1 from signoff's netlist
   (every capacitor on the net, coupling counted to vss);
2. runs three block decks (benches/model/) under the corner's header:
   - cell: one schematic pair of row 15 reads a 0 through port A, its bit-line held 52 mV below
     vdd, half the split needed; the mean current is I_CELL;
   - bitline: a bit-line with the extracted wiring of ablb7, 16 X devices with their word lines
     low, and the column's precharge, write driver and sense amplifier off, moved 200 mV by a
     source; the charge over the step is C_BL;
   - read_path: port_ctrl, the delay chain, the dummy row, the row and Y decoders and eight
     columns, with the array as lumped loads (the extracted wiring, the gates that each line
     drives, and one real pair on row 15 of column 7). A write of a 1 into that pair and a read
     of it give T_FLIP, T_CLK, T_SAE, T_SENSE, T_OUT, T_WL, T_WL_OFF and T_IDLE, each measured
     from the end of the one before;
3. runs the macro with the extracted array_crit through the read of the access bench alone
   (word 31, then word 30 with every bit moving; build/bench/model_ref.*), measured by
   scripts/measure.tcl as read_cq is;
4. runs the model in Icarus with those terms (benches/model/tb_model_tcq.sv, the same read), and
   prints model.tcq_error_pct = |T_CQ,model - T_CQ,extracted| / T_CQ,extracted;
5. at tt, runs the model once more with no term given, so with its own defaults, and prints
   model.tcq_defaults_error_pct against the same reference.

Every term that it prints stands under a line that names the block run that gave it.
tests/model/test_model_bench.tcl tests the bench's own arithmetic and parsing: capacitance from
a netlist with known values in either order and with a garbled value, measures from an ngspice
log with a failed and a missing one, the split equation against a known answer, the error
with model and reference in both orders, and the kit cells that a deck names and a netlist
lacks.

## Runs

The model bench at each corner in the clean-clone CI of commit e637c70 (the same figures in that
of 364f594), with every kit cell from Magic's extraction of its layout (note on kit-cell
parasitics). Times in ns, the split in mV. The extracted figure is the transistor read; the
model's is the Icarus run of the model.

| Corner | T_CLK | T_SAE | T_SENSE | T_OUT | T_WL | T_WL_OFF | T_IDLE | T_FLIP | I_CELL (uA) | C_BL (fF) | Split, model | Split, read_path | T_CQ model | T_CQ extracted | Error |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.784 | 1.434 | 0.249 | 0.498 | 1.086 | 1.940 | 3.376 | 0.285 | 91.8 | 57.5 | 556 | 525 | 2.966 | 3.018 | 1.72% |
| ss | 1.314 | 2.288 | 0.379 | 0.857 | 1.762 | 3.051 | 5.335 | 0.411 | 59.2 | 58.2 | 535 | 507 | 4.838 | 4.832 | 0.12% |
| ff | 0.602 | 1.152 | 0.215 | 0.397 | 0.871 | 1.538 | 2.655 | 0.250 | 121.8 | 57.4 | 595 | 553 | 2.366 | 2.434 | 2.81% |
| sf | 0.936 | 1.792 | 0.324 | 0.602 | 1.393 | 2.441 | 4.290 | 0.298 | 74.4 | 57.5 | 517 | 490 | 3.653 | 3.706 | 1.43% |
| fs | 0.974 | 1.771 | 0.295 | 0.596 | 1.343 | 2.383 | 4.089 | 0.404 | 60.9 | 57.9 | 449 | 421 | 3.636 | 3.677 | 1.13% |

The model is within 3% at every corner. The lumped loads leave out the resistance of the lines,
which the extraction does not hold either, and the other port, which is idle in the reference
read. The model's split agrees with the one read in the read_path run at sae within 6 to 8%: the
equation takes the current at half the needed split for the whole development, while the cell's
current falls a little as its bit-line drops further.

The model's defaults are the tt terms of this table. At tt the bench also runs the model with no
term given, so with its defaults, and prints model.tcq_defaults_error_pct against the same
reference, which the row model_tcq_defaults holds to 15%: 2.965 ns, 1.75%.

Cost per corner in that CI, from ngspice's own times: the reference read on array_crit takes
about two thirds and the read_path run most of the rest; peak memory 3.5 GB (the reference read).

## Long records

`make model-records` runs two records on the model with its tt defaults, outside CI, and keeps
their logs in build/records:

| Record | Reads checked | Errors | Collisions |
|---|---|---|---|
| March C- on both ports over all 32 words, four backgrounds (tests/model/march.sv) | 2560 | 0 | 0 |
| 10,000 cycles of seeded random traffic (seed 1213) with same-row and same-word collisions, against a reference memory that knows which words the table leaves X (tests/model/random.sv) | 8993 | 0 | 1601 seen, 1601 predicted (392 write and write, 827 write and read, 382 read and read) |

Both ran on the model of 3f5ff1f, whose defaults are the tt terms above, and gave the same
counts again on 37f698d. The random record also had 1600 overlapping accesses to the other word
of the same row, all read correctly.

## Limits of the model

- The read-path block run loads q7 with the bench's inv_1 and 10 fF and also with cq7, 10 fF
  of wire from the output latch that the periphery's netlist does not carry, so T_OUT is
  measured on 10 fF more than the macro benches put on dout. The model's error against the
  extracted read (table above) includes it; the load has not been made equal.

- The header turning off during an access in flight, and writes on a rail that has not
  recovered, are not modelled (reads are).
- A partly unknown write address makes every word X, which is pessimistic.
- Icarus loses the arguments of a task forked with join_none, so each port's accesses run in
  four fixed slots; a read still driving dout after four more edges would be lost. At the
  shortest cycle a read ends within one.
