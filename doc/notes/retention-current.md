# Retention current

In RETAIN the array sits on vdda, which the diode clamp holds about one PMOS threshold below
vdd. The periphery stays on vdd with its word lines and Y lines low, the precharge on, the
bit-lines at vdd, the write drivers and sense amplifiers off, and every register and latch
holding. The port clocks are blocked by `retain` at the input of each port_ctrl, and the
sequencer's own clock is gated, so with every clock running only the sequencer's clock gate
toggles. The specification's limit is 20 uA at ff, 1.98 V and 125 C, and we aim at 16 uA.

The first full run of the retention bench at ff printed 40.6 uA with vdda at 1.616 V.

## Split by block

We split the periphery with benches/unit_retention_leakage.sp. It holds one port's blocks
(port_ctrl, delay chain, row decoder, Y decoder, and eight precharge, write driver and sense
amplifier columns) wired as in the periphery, with the sequencer preset to RETAIN and the
retention switch on an array rail held at 1.616 V. Each block has its own zero-volt source
from vdd. clk and clka run at 100 MHz and en is high. The current is averaged over two whole
clock cycles (40 to 60 ns) of a transient, not taken from an operating point, so that no
latch is left metastable. The bench also prints the levels of `retain`, wlen, pch_n, the
port clock after the block gate and the sequencer's gated clock, to show the retention state.

All figures are from the schematic at ff, 1.98 V, 125 C. The macro column counts both ports
and one sequencer.

| Block | One port, first cut (uA) | Macro, first cut (uA) | Macro, now (uA) |
|---|---|---|---|
| Row decoder (word-line drivers, predecode) | 11.21 | 22.41 | 0.03 |
| Y decoder | 3.97 | 7.94 | 0.01 |
| Sense amplifiers, 8 | 4.02 | 8.04 | 8.04 |
| port_ctrl kit cells | 0.11 | 0.21 | 0.21 |
| Precharge, 8 | 0.017 | 0.03 | 0.03 |
| Write drivers, 8 | below 0.001 | below 0.01 | below 0.01 |
| Delay chain | below 0.001 | below 0.01 | below 0.01 |
| Sequencer with its clock gate | | 0.92 | 0.92 |
| Retention switch into the array rail | | 1.10 | 1.10 |
| Total | | 40.7 | 10.4 |

The first-cut total agrees with the 40.6 uA of the full retention bench. The switch row is
the current that the header and the clamp deliver into a rail held at 1.616 V, which in the
macro is the array's leakage.

## Cause

benches/unit_pmos_leakage.sp gives the drain current of 1 um devices with the full supply
across them (schematic):

| Device | Off at ff, 1.98 V, 125 C (nA/um) | On at ss, 1.62 V, -40 C (uA/um) |
|---|---|---|
| pfet_01v8, L = 0.15 um | 206 | 80.8 |
| pfet_01v8, L = 0.18 um | 12.4 | 64.8 |
| pfet_01v8_hvt, L = 0.15 um | 0.96 | 55.1 |
| nfet_01v8, L = 0.15 um | 0.22 | |

The standard PMOS at minimum length leaks about a thousand times more than the NMOS at this
corner. Every hand-written PMOS that is off with the full supply across it in retention
therefore draws about 0.2 uA/um. The word-line drivers (16 of 3.6 um per port) and the Y
drivers (2 of 11 um per port) make up most of it, and the output inverters of the sense
amplifiers (2 of 1.26 um per column) the rest. The kit's standard cells use high-Vt PMOS,
which is why port_ctrl and the sequencer draw so little.

## Fix

We made every PMOS in the row and Y decoders that holds off the full supply in retention a
high-Vt device, about 1.5 times as wide to keep its drive at ss and -40 C. This costs the
same gate area as lengthening the standard device to 0.18 um for the same drive, but cuts
the leakage 200 times instead of 17 times. The NMOS devices below the driver gates were
widened where their input is not wlen or yen, so the enable lines see the same load as before.

| Device | First cut | Now |
|---|---|---|
| Word-line driver PMOS, xwlN_p (16) | pfet_01v8, 3.6 um | pfet_01v8_hvt, 5.46 um |
| Row NAND3, xrowN_nb and xrowN_na (16 each) | 1.26 um | 1.68 um |
| Row NAND3, xrowN_ne (wlen) | 1.26 um | unchanged |
| Predecode inverter PMOS, xpreNN_K_p (8) | pfet_01v8, 1.68 um | pfet_01v8_hvt, 2.52 um |
| Predecode NAND2 PMOS, xpreNN_K_px and _py (16) | pfet_01v8, 0.42 um | pfet_01v8_hvt, 1.26 um |
| Address complement PMOS, xa1_p to xa4_p | pfet_01v8, 0.84 um | pfet_01v8_hvt, 1.26 um |
| Y driver PMOS, xy0_p and xy1_p | pfet_01v8, 11 um | pfet_01v8_hvt, 16 um |
| Y NAND3, xy0_na, xy0_nl, xy1_na, xy1_nl | 2.1 um | 3.5 um |
| Y address complement PMOS, xa0_p | pfet_01v8, 0.84 um | pfet_01v8_hvt, 1.26 um |

The Y decoder was later sized for the extracted Y lines (note on Y-line load), with an 80 um
high-Vt driver PMOS. Its unit deck puts one decoder's leakage at ff, 1.98 V, 125 C at 8.6 to
8.8 nA against 2.2 to 3.7 nA before, about 0.01 uA more for the macro. The driver PMOS was
then cut to 40 um, and its NMOS from 22 to 16 um, for power (note on power), which can only
lower that leakage. That deck was
not run again, and the retention row covers the macro.

We did not switch the periphery supply. A header on the driver supply would need `retain`
at the decoders, which the periphery does not route, and with the high-Vt drivers the
decoders no longer matter for this row. The retention switch, the sequencer and the
decoders' state in retention are unchanged, so we did not rerun the wake bench.

## Speed

The unit decks of the two decoders, before and after, from the schematic:

| Figure | Corner | First cut | Now |
|---|---|---|---|
| wlen driver input to word line at 50% (ns) | ss, -40 C | 0.429 | 0.438 |
| Word-line rise, 10 to 90% (ns) | ss, -40 C | 0.109 | 0.108 |
| wlen driver input to word line at 50% (ns) | ss, 125 C | 0.389 | 0.394 |
| yen driver input to Y line at 50% (ns) | ss, -40 C | 0.490 | 0.490 |
| Y-line rise, 10 to 90% (ns) | ss, -40 C | 0.335 | 0.328 |
| yen driver input to Y line at 50% (ns) | ss, 125 C | 0.462 | 0.446 |

Both decks select correctly at tt, ff, sf and fs as well.

The word line is 9 ps later at ss and -40 C. The access bench gives no figure yet, so we
read its samples by hand (array_crit, schematic, ss, -40 C). With the first-cut decoders
the write took 2.53 ns and the read 3.25 ns with correct data. With the present decoders
the write took 2.54 ns, but the first read returned the other word's data. A probe of that
read showed the Y line, the word line and the bit-line split right (bit 0 at 0.66 V against
1.57 V when sae rises) and the sense amplifier resolving against the split. The same probe
deck with the first-cut decoders also resolved one of its two reads against the split, so
we take this to be in the sense path, but it is open and must be checked before this change
is taken as safe. At 125 C the present decoders read correctly (write 2.58 ns, read 3.16 ns).

That read was made with the first-cut read path, which fired the sense amplifier at a fixed
tap. With the read path timed from the dummy word line and the present decoders, the whole
signoff run reads correctly at every corner (access at ss gives 3.93 ns at -40 C and 3.73 ns
at 125 C, same_row 0 errors at all five corners, schematic).

## Full bench

The retention bench on the full array (schematic) gives:

| Corner | iddq_ua | vdda_retain_v | Cells and outputs wrong |
|---|---|---|---|
| ff, 1.98 V, 125 C | 10.26 | 1.616 | 0 of 272 |
| tt, 1.8 V, 25 C | 0.99 | 1.528 | 0 of 272 |
| ss, 1.62 V, -40 C | 1.07 | 1.122 | 0 of 272 |
| sf, 1.62 V, 125 C | 1.25 | 1.363 | 0 of 272 |
| fs, 1.62 V, -40 C | 0.92 | 1.243 | 0 of 272 |

The current at ff is within the 16 uA that we aim at, and the data are kept at every corner.

## Remaining load

The sense amplifiers now carry 8 of the 10.3 uA. Their output inverters (xout_p and
xoutn_p, pfet_01v8, 1.26 um) are off in retention with the full supply across them. In a
scratch copy with both made pfet_01v8_hvt at 1.8 um, the split bench gives 0.006 uA for the
eight amplifiers of a port and 2.3 uA for the macro, and the sense amplifier's unit bench
at ss gives 0.230 ns against 0.218 ns at -40 C and 0.232 ns against 0.218 ns at 125 C.

The sense amplifiers' pull-ups (xout_p, xoutn_p and the tail driver xfire2_p) and the write
driver's data inverter are now high Vt, 1.5 times as wide. The whole signoff run of this
landing gives 2.87 uA at ff, 1.98 V, 125 C, with the data kept at every corner (schematic).
