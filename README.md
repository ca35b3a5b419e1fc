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
| precharge, write_driver, sense_amp, delay_chain | spice/ | Column circuits and access timing |
| row_decoder, y_decoder | spice/ | Static NAND decoders, break-before-make Y drivers |
| port_ctrl, periphery | spice/ | Clock blocking, edge lockout, registers, pulses, output latches |
| retention_switch | spice/retention_switch.spice | Header and clamp of the array rail |
| tiadp10_seq | rtl/tiadp10_seq.sv | Sequencer, synthesised by Yosys and simulated as kit cells |
| tiadp10 | spice/tiadp10.spice | Top level |

## Results

Every figure below is from the schematic with estimated wire loads, in the run named beside
it. No layout is drawn yet, so no figure is from an extracted netlist, and there is no model.

| Row | Limit | Figure | Run |
|---|---|---|---|
| hold_snm | at least 200 mV, mean - 3 sigma | 612.7 mV (50 samples, tt, 1.62 V), met | first whole `signoff run` |
| power | at most 1.5 mW | 0.917 mW at tt, met | first whole `signoff run` |
| same_row | 0 bits | 0 at ff and sf, 2 at fs, 85 at ss (of 420 checked); tt did not finish | first whole `signoff run` |
| sleep_entry_tt (own row) | 0 bits | 1 at tt | first whole `signoff run` |

pattern, retention, wake and access gave no figure in that
run (see signoff/pending for each reason). The CPU time of each bench is not recorded yet.
Every row not met stands in signoff/pending with its reason.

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
