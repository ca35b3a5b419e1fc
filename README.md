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

## Results

Every figure below is from the clean-clone `.ci/run` of commit a9c6041, which ran the whole
`signoff run` of each configuration in signoff/. Later commits change only documents and the
open list. The transistor rows of tiadp10.toml run on
Magic's extraction of the drawn arrays (capacitance only, less the dummy ring's transistors
whose terminals are all on vss), with the other blocks from their schematics. The sense bench
and the mismatch slices carry the extracted wiring of one column as capacitors
(spice/dp10_column_wires.spice). There is no model yet. The last column gives the figures of
the clean-clone run of commit a8ea058, on the schematic arrays with estimated wire loads and
before the write driver and Y decoder changes that the extraction called for (notes on writes
lost beside a column writing 0 and on Y-line load).

| Row | Limit | Figure, extracted arrays | Corners | Schematic arrays (a8ea058) |
|---|---|---|---|---|
| pattern_tt | 0 bits | 0 of 256 | tt | 0 of 256 |
| same_row | 0 bits | 0 of 94 at each corner | tt, ss, ff, sf, fs | 0 of 94 at each corner |
| read_cq | at most 5 ns | 3.87 ns (-40 C), 3.73 ns (125 C) | ss, 1.62 V | 3.94 ns, 3.77 ns |
| read_cq_stretch (gates nothing) | at most 4 ns | 3.87 ns | ss, 1.62 V | 3.94 ns |
| write_time | at most 4 ns | 3.11 ns (-40 C), 3.18 ns (125 C) | ss, 1.62 V | 2.72 ns, 2.81 ns |
| hold_snm | at least 200 mV, mean - 3 sigma | 612.7 mV, 50 samples (one cell, no array) | tt, 1.62 V | 612.7 mV |
| retention_current | at most 20 uA | 2.88 uA | ff, 1.98 V, 125 C | 2.84 uA |
| retention_data | 0 bits | 0 of 272 at each corner | tt, ss, ff, sf, fs | 0 of 272 at each corner |
| wake_up | at most 50 ns | 33.67 ns | ss, 1.62 V, -40 C | 33.6 ns |
| power | at most 1.5 mW | 1.416 mW | tt | 1.030 mW |

The project's own rows, from the same run:

| Row | Limit | Figure | Corners | Schematic arrays (a8ea058) |
|---|---|---|---|---|
| sense_split | at least 104 mV | 474 mV at the worst corner (fs) | every corner | 791 mV at fs |
| sense_resolve | 0 | 0 | every corner | 0 |
| clock_offset | 0 bits | 0 | ss, fs | 0 |
| disturb | 0 bits | 0 | sf, fs | 0 |
| second_edge | 0 bits | 0 | ss, ff | 0 |
| collision | 0 bits | 0 | fs, ss | 0 |
| sleep_entry_tt | 0 bits | 0 of 196 | tt | 0 of 196 |
| row_decode, row_decode_margin | 0, at least 0.3 ns | 0, 0.531 ns at the worst corner (ss) | every corner | 0, 0.531 ns at ss |
| hold_snm_sf | at least 200 mV, mean - 3 sigma | 533.3 mV, 30 samples | sf, 1.62 V, 125 C | 533.3 mV |
| sense_mismatch | 0 bits in every sample | 0 in each of 30 samples | ss | 0 in each of 30 |
| collision_mismatch | 0 bits in every sample | 0 in each of 30 samples | fs | 0 in each of 30 |
| disturb_mismatch | 0 bits in every sample | 0 in each of 30 samples | sf | 0 in each of 30 |

The mismatch rows run on slices of the array, described in the note on mismatch slices. The
shortest bench of each block was also run once at the crossings of supply and temperature
(doc/crossings.md), outside CI, and every block worked there. The sense rows were run again
on the extracted wiring, and the access rows were not.

The drawn arrays (doc/layout.md) have their own configurations, from the same run:

| Figure | array | array_crit |
|---|---|---|
| DRC (KLayout deck and Magic) | 0 errors | 0 errors |
| LVS | match | match |
| Area | 6828.6 um2 (4515.8 um2 of tiles, the rest the dummy ring, buses and straps) | 6828.6 um2 |
| Extracted wiring capacitance | 3387.2 fF | 2680.2 fF |
| read_current, farthest cell, at least 8.3 uA (extracted) | 58.47 uA at ss | 58.61 uA at ss, 61.14 uA at fs |

Two planted faults are caught in the same run: a row-decoder predecode gate wired to the wrong
address phase (row_decode) and a bit-line via of the array moved onto the neighbouring track
(LVS of array).

## Cost of each bench

Each run is one ngspice thread. The time is the elapsed time that ngspice reports for the whole
run (parsing, operating point and transient), and the memory is its peak program size.
`make signoff` prints both for every run with their sum. The figures are from the same
clean-clone run of a9c6041, with three runs at once.

| Bench | Netlist | Time per run (s) | Peak memory (MB) |
|---|---|---|---|
| pattern | extracted full array | 1298 (tt) | 4065 |
| power | extracted full array | 719 (tt) | 4063 |
| retention | extracted full array | 719 (ff), 2002 (fs), 958 (sf), 913 (ss), 872 (tt) | 4080 |
| wake | extracted full array | 905 (ss) | 4080 |
| same_row | extracted array_crit | 286 (ff), 404 (fs), 346 (sf), 289 (ss), 303 (tt) | 3395 |
| offset | extracted array_crit | 395 (fs), 229 (ss) | 3395 |
| disturb | extracted array_crit | 495 (fs), 459 (sf) | 3395 |
| second_edge | extracted array_crit | 231 (ff), 180 (ss) | 3395 |
| collision | extracted array_crit | 585 (fs), 463 (ss) | 3398 |
| access | extracted array_crit | 237 (ss -40), 244 (ss 125) | 3395 |
| sleep_entry | extracted array_crit | 359 (tt) | 3397 |
| sense | one column of each port, extracted wiring | 215 (ff), 241 (fs), 205 (sf), 248 (ss), 246 (tt) | 1802 |
| unit_row_decoder | row decoder | 18 (ff), 18 (fs), 30 (sf), 21 (ss), 32 (tt) | 370 |
| snm | one cell, 80 samples | 105 in all | 37 |
| sense_mismatch | column slice, 30 samples | 145 in all | 257 |
| collision_mismatch | column slice, 30 samples | 256 in all | 485 |
| disturb_mismatch | row slice, 30 samples | 194 in all | 326 |
| read (array) | extracted full array | 183 (ss) | 2867 |
| read (array_crit) | extracted array_crit | 129 (fs), 127 (ss) | 2201 |

The 207 runs took 271.7 minutes of ngspice time in all (264.4 in tiadp10.toml, 7.3 in the two
array configurations), and the run took 96 minutes of wall time. The two clean-clone runs on the
schematic arrays with estimated wire loads (commits 3e52dee and a8ea058) took 155.8 and 165.9
minutes. Both are over the 120 CPU-minutes that CI may spend, and it is listed as open. The
full-array runs (pattern, power, retention, wake) take 8,386 s of the 15,865 s of tiadp10.toml.
Most runs on either array go through gmin stepping at their operating point, which costs from
about 100 s to about 29 minutes (retention at fs, whose operating point took 957 of its 3956
iterations), and its cause at fs and in retention is not found (note on operating points at fs). The same decks have taken up to twice as long
from one whole run to the next on this machine, so one run's sum is only a rough figure.

## Use

The tools needed are ngspice, Magic, Yosys (with read_slang), Icarus Verilog, Tcl and
`signoff`, the project's sign-off command, which also runs Netgen and KLayout for the drawn
arrays, with the sky130A kit under `$PDK_ROOT`.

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
```

`make signoff` starts as many runs at once as the cores and the memory allow at 4.6 GB a run
(JOBS, five on 8 cores and 24 GB, two on 2 cores), and prints each configuration's wall and user
time. The record targets run outside CI, one full-array run of about 4 GB at a time, and their
results are in the notes named in the Makefile.

`.ci/run` is what CI runs. It calls `make test`, prints the wall and user time of the whole of
it, and prints signoff/pending. The last line of `signoff run` gives the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the open list in
signoff/pending.

## Documents

- doc/design_review.rst: the review of the plan, with the run that covers each finding
- doc/notes/: a short note on each design failure met, with its cause and fix
- doc/read_path.md: the read path, its timing rules and the benches that check them
- doc/crossings.md: each block's shortest bench at the supply and temperature crossings
- doc/layout.md: the drawn tile and arrays, their checks, and the extracted wiring against the estimate
