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
| port_ctrl, periphery | spice/ | Clock blocking, edge lockout, registers, pulses, output latches |
| retention_switch | spice/retention_switch.spice | Header and clamp of the array rail |
| tiadp10_seq | rtl/tiadp10_seq.sv | Sequencer, synthesised by Yosys and simulated as kit cells |
| tiadp10 | spice/tiadp10.spice | Top level |

## Results

Every figure below is from the clean-clone `.ci/run` of commit 7621d11, which ran the whole
`signoff run` of each configuration in signoff/. Later commits change documents, comments, the
open list, the line drivers of the array read bench (below), and checks in the collision and
disturb mismatch slices that count an event that never happened as an error. The transistor rows of tiadp10.toml still run on the schematic arrays with
estimated wire loads, and there is no model yet.

| Row | Limit | Figure | Corners |
|---|---|---|---|
| pattern_tt | 0 bits | 0 of 256 | tt |
| same_row | 0 bits | 0 of 94 at each corner | tt, ss, ff, sf, fs |
| read_cq | at most 5 ns | 3.94 ns (-40 C), 3.77 ns (125 C) | ss, 1.62 V |
| read_cq_stretch (gates nothing) | at most 4 ns | 3.94 ns | ss, 1.62 V |
| write_time | at most 4 ns | 2.72 ns (-40 C), 2.81 ns (125 C) | ss, 1.62 V |
| hold_snm | at least 200 mV, mean - 3 sigma | 612.7 mV, 50 samples | tt, 1.62 V |
| retention_current | at most 20 uA | 2.84 uA | ff, 1.98 V, 125 C |
| retention_data | 0 bits | 0 of 272 at each corner | tt, ss, ff, sf, fs |
| wake_up | at most 50 ns | 33.6 ns | ss, 1.62 V, -40 C |
| power | at most 1.5 mW | 1.030 mW | tt |

The project's own rows, from the same run:

| Row | Limit | Figure | Corners |
|---|---|---|---|
| sense_split | at least 104 mV | 791 mV at the worst corner (fs) | every corner |
| sense_resolve | 0 | 0 | every corner |
| clock_offset | 0 bits | 0 | ss, fs |
| disturb | 0 bits | 0 | sf, fs |
| second_edge | 0 bits | 0 | ss, ff |
| collision | 0 bits | 0 | fs, ss |
| sleep_entry_tt | 0 bits | 0 of 196 | tt |
| row_decode, row_decode_margin | 0, at least 0.3 ns | 0, 0.531 ns at the worst corner (ss) | every corner |
| hold_snm_sf | at least 200 mV, mean - 3 sigma | 533.3 mV, 30 samples | sf, 1.62 V, 125 C |
| sense_mismatch | 0 bits in every sample | 0 in each of 30 samples | ss |
| collision_mismatch | 0 bits in every sample | 0 in each of 30 samples | fs |
| disturb_mismatch | 0 bits in every sample | 0 in each of 30 samples | sf |

The mismatch rows run on slices of the array, described in the note on mismatch slices. The
shortest bench of each block was also run once at the crossings of supply and temperature
(doc/crossings.md), outside CI, and every block worked there.

The drawn arrays (doc/layout.md) have their own configurations. DRC, LVS, area and wiring are
from the same run. The read currents are from a later `signoff run` of each array configuration
in the work tree at commit 2a85ed0, after the word and Y lines of the read bench were given kit
buffers as drivers (the CI run, with ideal sources there, gave 59.51, 59.50 and 61.16 uA).

| Figure | array | array_crit |
|---|---|---|
| DRC (KLayout deck and Magic) | 0 errors | 0 errors |
| LVS | match | match |
| Area | 6828.6 um2 (4515.8 um2 of tiles, the rest the dummy ring, buses and straps) | 6828.6 um2 |
| Extracted wiring capacitance | 3387.2 fF | 2680.2 fF |
| read_current, farthest cell, at least 8.3 uA (extracted) | 58.47 uA at ss | 58.61 uA at ss, 61.14 uA at fs |

The extracted bit-lines carry 27.5 to 33.2 fF of wiring against the 15 fF of the schematic
estimate, and the Y lines 355 to 425 fF against the 200 fF for which the Y drivers are sized
(Layout, Wiring against the estimate). Both are open until the benches run on the extracted
arrays.

Two planted faults are caught in the same run: a row-decoder predecode gate wired to the wrong
address phase (row_decode) and a bit-line via of the array moved onto the neighbouring track
(LVS of array).

## Cost of each bench

Each run is one ngspice thread. The time is the elapsed time that ngspice reports for the whole
run (parsing, operating point and transient), and the memory is its peak program size.
`make signoff` prints both for every run with their sum. The figures are from the same
clean-clone run, with three runs at once.

| Bench | Netlist | Time per run (s) | Peak memory (MB) |
|---|---|---|---|
| pattern | full array | 826 | 3752 |
| power | full array | 410 | 3751 |
| retention | full array | 282 to 348, 944 at fs | 3757 |
| wake | full array | 296 | 3757 |
| same_row | array_crit | 129 to 178, 371 at fs | 3091 |
| offset | array_crit | 306 (ss), 292 (fs) | 3090 |
| disturb | array_crit | 160 (sf), 453 (fs) | 3090 |
| second_edge | array_crit | 161 (ff), 224 (ss) | 3090 |
| collision | array_crit | 471 (ss), 505 (fs) | 3093 |
| access | array_crit | 141 to 149 | 3088 |
| sleep_entry | array_crit | 186 | 3092 |
| sense | one column of each port | 201 to 247 | 1673 |
| unit_row_decoder | row decoder | 28 to 48 | 370 |
| snm | one cell, 80 samples | 105 in all | 37 |
| sense_mismatch | column slice, 30 samples | 126 in all | 248 |
| collision_mismatch | column slice, 30 samples | 182 in all | 430 |
| disturb_mismatch | row slice, 30 samples | 119 in all | 279 |
| read (array) | extracted full array | 112 (158 at 2a85ed0) | 2781 (2867) |
| read (array_crit) | extracted array_crit | 59 and 61 (82 and 82 at 2a85ed0) | 2115 (2201) |

The 207 runs took 164.9 minutes of ngspice time in all (161.1 in tiadp10.toml, 3.9 in the two
array configurations), and the run took 58 minutes of wall time. A second clean-clone `.ci/run`
of commit 3e52dee (read bench with buffered lines, same figures in every row) took 155.8 minutes
(148.5 and 7.3) and 57 minutes of wall time. That is over the 120
CPU-minutes that CI may spend, and it is listed as open. The same decks have taken up to twice
as long from one whole run to the next on this machine (unit_row_decoder 17 s in an earlier run
and 28 to 48 s in this one), so one run's sum is only a rough figure. At fs, -40 C the operating
points still need gmin stepping, which the note on operating points at fs traces to the row
decoders and the sequencer.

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
```

`.ci/run` is what CI runs. It calls `make test` and prints signoff/pending. The last line of
`signoff run` gives the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every failing item is on the open list in signoff/pending.

## Documents

- doc/design_review.rst: the review of the plan, with the run that covers each finding
- doc/notes/: a short note on each design failure met, with its cause and fix
- doc/layout.md: the drawn tile and arrays, their checks, and the extracted wiring against the estimate
