# Writes of 1 lost in the collision slice beside a column writing 0

With the extracted wiring (Mismatch runs on slices of the array, Loads), collision_mismatch at
fs left 4 of its 30 samples unwritten: samples 6, 14, 19 and 21 of `signoff sim
signoff/tiadp10.toml collision_mismatch --corner fs --samples 30` at commit 2d8937e. The other
26 crossed 93 to 567 ps ahead of A's word-line fall, and the slice without mismatch 357 ps
ahead. With the estimated wiring every sample was written, 590 to 748 ps ahead.

In the slice, port A writes 1 into bit 0 over a 0 while the next column writes 0. The write
driver pulls ablb down and leaves abl high, and the next column pulls its own abl down. In bits
1 to 6 of the drawn array the two true lines run side by side with 9.8 fF between them.

## What the probe showed

We copied the deck of sample 6, saved the port-A lines of both columns, the cross node of the
write driver and the cell, and ran it in plain ngspice with the same draw. The same sample with
the estimated wiring is beside it. A's word line is up at 1.83 ns.

| ns | abl | ablb | abl_next | cross_blb | q | qn | abl, estimate | ablb, estimate |
|---|---|---|---|---|---|---|---|---|
| 1.83 | 1.59 | 1.66 | 1.59 | 0.02 | 0.06 | 1.63 | 1.54 | 1.64 |
| 1.95 | 1.15 | 1.01 | 0.71 | 0.17 | 0.06 | 1.62 | 1.29 | 0.76 |
| 2.03 | 0.88 | 0.64 | 0.13 | 0.46 | 0.06 | 1.62 | 1.22 | 0.16 |
| 2.19 | 0.74 | 0.58 | 0.01 | 0.57 | 0.06 | 1.62 | 1.38 | 0.04 |
| 2.39 | 0.62 | 0.62 | 0.00 | 0.61 | 0.06 | 1.62 | 1.55 | 0.00 |
| 2.59 | 0.50 | 0.71 | 0.00 | 0.68 | 0.10 | 1.62 | 1.60 | 0.01 |

abl_next is down within 0.2 ns. abl has 10.0 fF to ablb and 9.8 fF to abl_next, about half of
its load, so it follows both down, and the cell's 0 pulls it further through the X and Y devices.
The cross device of ablb's pull-down is gated by abl, so ablb stops near 0.6 V, and the
cross node rises to the line. With both lines near 0.6 V both hold devices are on, each pulling
its own line up against the other, and the lines stay there until the word line falls. The cell
never crosses. With the estimated wiring abl dipped to 1.22 V and ablb was down by 2.05 ns.

This is the failure of the note "Writes of 1 lost beside a column writing 0 on the drawn array"
again, now with the slow NMOS of fs and mismatch. The hold device is gated by the partner line,
so it only turns on once the partner is below vdd - |Vtp|, and by then the high line has sunk
with it.

## Fix

The line left high is now driven from the start of wen, by a PMOS to vdd on bl gated by
NAND(wen, din) and one on blb gated by NAND(wen, din_n), which replaced the hold devices (note
on writes lost beside a column writing 0). Before it went in, it was tried in plain ngspice on
the 30 drawn samples, with the devices added at the end of each netlist so that every other
device kept its draw. In the slice din is fixed, so an inverter of wen_a gated a 1.26 um PMOS on
abl and one on ablb_next.

| Write driver | Storage-node wiring | Samples not written | Crossing ahead of A's word-line fall (ps) |
|---|---|---|---|
| hold devices | left out | 4 (6, 14, 19, 21) | 93 to 567 |
| hold devices | added | 5 (3, 6, 14, 19, 21) | 29 to 452 |
| hold devices at 2.52 um | left out | 0 | 140 to 655 |
| pull-up gated by the data | left out | 0 | 506 to 716 |
| pull-up gated by the data | added | 0 | 367 to 599 |

The storage-node wiring is the row-15 pair's own wiring from the extraction, which the slices
leave out (Mismatch runs on slices of the array, Loads), added by hand for these runs.

With the driven high line in spice/write_driver.spice (2 um pull-ups), `signoff sim
signoff/tiadp10.toml collision_mismatch --corner fs --samples 30` wrote every sample, 500 to
714 ps ahead of A's word-line fall.
