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
| precharge, write_driver, sense_amp, delay_chain | spice/ | Column circuits and access timing |
| dummy_wordline | spice/dummy_wordline.spice | Dummy row per port whose far end times the sense enable |
| row_decoder, y_decoder | spice/ | Static NAND decoders, break-before-make Y drivers |
| port_ctrl, periphery | spice/ | Clock blocking, edge lockout, registers, pulses, output latches |
| retention_switch | spice/retention_switch.spice | Header and clamp of the array rail |
| tiadp10_seq | rtl/tiadp10_seq.sv | Sequencer, synthesised by Yosys and simulated as kit cells |
| tiadp10 | spice/tiadp10.spice | Top level |

## Results

Every figure below is from the schematic with estimated wire loads, in the whole
`signoff run signoff/tiadp10.toml` of this landing (made in the work tree before the clean-clone
CI run, with the same sources). The arrays are now drawn and pass DRC and LVS in their own
configurations (signoff/array.toml and signoff/array_crit.toml), but the rows below still run
on the schematic arrays, so no figure here is from an extracted netlist, and there is no model
yet.

| Row | Limit | Figure | Corners |
|---|---|---|---|
| pattern_tt | 0 bits | 0 of 256 | tt |
| same_row | 0 bits | 0 of 94 at each corner | tt, ss, ff, sf, fs |
| read_cq | at most 5 ns | 3.93 ns (-40 C), 3.73 ns (125 C) | ss, 1.62 V |
| read_cq_stretch (gates nothing) | at most 4 ns | 3.93 ns | ss, 1.62 V |
| write_time | at most 4 ns | 2.72 ns (-40 C), 2.83 ns (125 C) | ss, 1.62 V |
| hold_snm | at least 200 mV, mean - 3 sigma | 612.7 mV, 50 samples | tt, 1.62 V |
| retention_current | at most 20 uA | 2.87 uA | ff, 1.98 V, 125 C |
| retention_data | 0 bits | 0 of 272 at each corner | tt, ss, ff, sf, fs |
| wake_up | at most 50 ns | 33.6 ns | ss, 1.62 V, -40 C |
| power | at most 1.5 mW | 1.031 mW | tt |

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
| row_decode, row_decode_margin | 0, at least 0.3 ns | 0, 0.531 ns at the worst corner | every corner |
| hold_snm_sf | at least 200 mV, mean - 3 sigma | 533.3 mV, 30 samples | sf, 1.62 V, 125 C |

## Cost of each bench

Each run is one ngspice thread. The time is the elapsed time that ngspice reports for the whole
run (parsing, operating point and transient), which on an idle core is its CPU time, and the
memory is its peak program size. `make signoff` prints both for every run with their sum.

| Bench | Netlist | Time per run (s) | Peak memory (MB) |
|---|---|---|---|
| pattern | full array | 725 | 3752 |
| power | full array | 560 | 3751 |
| retention | full array | 169 to 263, 1159 at fs | 3757 |
| wake | full array | 317 | 3757 |
| same_row | array_crit | 155 to 250 | 3091 |
| offset | array_crit | 186 (ss), 278 (fs) | 3090 |
| disturb | array_crit | 127 (sf), 475 (fs) | 3090 |
| second_edge | array_crit | 113 to 144 | 3090 |
| collision | array_crit | 295 (ss), 390 (fs) | 3093 |
| access | array_crit | 115 to 117 | 3088 |
| sleep_entry | array_crit | 240 | 3092 |
| sense | one column of each port | 149 to 187 | 1673 |
| unit_row_decoder | row decoder | 16 to 18 | 370 |
| snm | one cell, 80 samples | 76 in all | small |

The times above are from the work-tree run. Its 114 runs took 133.7 minutes in all, and the
same runs took 143.7 and 154.1 minutes in two clean-clone `.ci/run` runs (27.8 to 32.1 minutes
of wall time with five at once). Every one is over the 120 CPU-minutes that CI may spend. At fs, -40 C the operating point of the full-array
and array_crit runs still needs gmin stepping (1046 s of retention's 1159 s), and that is
listed as open.

## Use

The tools needed are ngspice, Yosys (with read_slang), Icarus Verilog, Tcl and `signoff`, the
project's sign-off command, with the sky130A kit under `$PDK_ROOT`.

```
make            # build every view: arrays, sequencer netlist, bench stimuli
make test       # tests, then signoff run on each configuration in signoff/
make sim BENCH=same_row CORNER=ss   # one bench at one corner while designing
```

`.ci/run` is what CI runs. It calls `make test` and prints signoff/pending. The last line of
`signoff run` gives the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every failing item is on the open list in signoff/pending.

## Documents

- doc/design_review.rst: the review of the plan, with the run that covers each finding
- doc/notes/: a short note on each design failure met, with its cause and fix
- doc/layout.md: the drawn tile and arrays, their checks, and the extracted wiring against the estimate
