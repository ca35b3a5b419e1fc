# Mismatch runs on slices of the array

A run of a full bench on array_crit costs 2 to 6 minutes, so 30 mismatch samples of one would
take a large part of the CI time. The rows sense_mismatch, collision_mismatch and
disturb_mismatch therefore run on slices. A slice holds the real blocks that decide its
outcome, so the kit's mismatch reaches every device in them, and carries the rest of the array
as measured capacitance. Each port that reads or writes a pair of the slice is started by its
own go register and times its access through its own delay chain, dummy row and pulse gates, as
port_ctrl does.

## Slices

| Bench | Corner | Real blocks | Sequence |
|---|---|---|---|
| sense_mismatch | ss | port B: one pair of row 15, precharge, write driver, sense amplifier and output latch, delay chain, dummy row, Y decoder, row-15 gate and driver | reads of a 0 and of a 1, each with the internal nodes left against it by the access before |
| collision_mismatch | fs | both ports: one pair of row 15, each port's precharge, write driver and sense amplifier and its whole timing | A writes a 0 to 1, B reads the same word 0.7 ns later |
| disturb_mismatch | sf | port A as in the sense slice, port B's go register and Y decoder | A reads word 1 of row 15 while B's Y line switches onto word 1, first on the same edge, then 1.0 ns later, from worst-level internal nodes |

The corner of each row and its reason are in the configuration. For the disturb row we ran the
slice at both corners of the nominal disturb row. The smallest cell differential (q - qn on the
side that holds) was 1414 mV at sf and 1460 mV at fs, both in the second event, so the row runs
at sf. A pair on row 14, which sees only the Y lines, kept the same differential as row 15 in
the same-edge event (1476 mV) and more in the second (1518 mV), so the slice holds row 15 alone.

The disturb slice feeds its pairs from a rail 30 mV below vdd. In the disturb bench at sf the
array rail dips 27 mV when both ports switch their Y lines across the whole array (14 mV in the
second event), which the few cells of a slice cannot draw. With the pairs on vdd the slice's
same-edge event kept 1509 mV against 1485 mV in the full bench, and with the lowered rail it
keeps 1476 mV. The sense slice keeps the array on vdd as the sense bench does, and so does the
collision slice, where a lower rail would only make the write easier.

## Loads

The loads were measured with benches/unit_slice_loads.sp (a unit deck outside CI, like the other unit decks), which ramps one node at a time over
1 ns against the real blocks and integrates the source current. Every other node sits at its
level during a read.

| Load | ss | fs | sf |
|---|---|---|---|
| Bit-line, per dp10_load tile (fF) | 1.23 | 1.25 | 1.19 |
| Word line, per tile (fF) | 1.78 | 1.79 | 1.74 |
| Y line, per tile (fF) | 1.79 | 1.78 | 1.89 |
| sae, per sense amplifier (fF) | 3.97 | 4.20 | 4.45 |
| pch_n, per precharge (fF) | 4.04 | 4.35 | 4.61 |
| wen, per write driver (fF) | 9.53 | 9.62 | 10.1 |
| wlen, whole row decoder (fF) | 27.6 | 29.0 | 29.0 |

Of the 1.23 fF of bit-line per tile, 0.18 fF is coupling to the other line of the pair and past
the shield, and the slices keep it as coupling. The wire capacitance of the control lines is the
one the periphery gives them.

The slices copy the row-15 gate and word-line driver of the row decoder instead of placing the
whole decoder, whose other 15 rows only load wlen. With the real decoder in the sense slice the
word line rose 10 ps later at ss, and the bench ran 9.0 s instead of 5.2 s.

The transient steps are at most 40 ps. Against 10 ps steps at nominal, sae came 24 ps later
and the split 17 mV larger in the sense slice, and the write margin of the collision slice was
15 ps larger.

## Check against the full benches

Each slice was run at its corner without mismatch and compared with the full bench at the same
corner, with measures added to a copy of the full deck.

| Figure | Slice | Full bench |
|---|---|---|
| Read at ss, go to t1 (ps) | 617 | 608 (sense) |
| Read at ss, go to word line (ps) | 1293 | 1332 (sense) |
| Read at ss, go to sae (ps) | 2039 | 2089 (sense) |
| Read at ss, go to t3 (ps) | 1929 | 2056 (sense) |
| Read of 0 at ss, split at sae (mV) | 1000 | 971 to 993 (sense, with A writing beside it) |
| Write at fs, A's word-line width (ps) | 1053 | 1104 (collision, fifth write) |
| Write at fs, cell crossing after A's word line (ps) | 388 | 356 (collision) |
| Write at fs, B's word line after A's (ps) | 688 | 709 (collision) |
| Write at fs, crossing ahead of A's word-line fall (ps) | 665 | 747 (collision) |
| Same-edge event at sf, smallest differential (mV) | 1476 | 1485 (disturb, rows 0 and 15) |
| Y switch inside A's read at sf, smallest differential (mV) | 1414 | 1450 (disturb, row 15) |
| Y switch inside A's read at sf, B's Y line after A's word line (ps) | 284 | 335 (disturb) |

Every event ends as in the full bench: both reads resolve right, the write completes and no
cell flips. In the slices t1 comes within 10 ps, the word line and sae about 3% early, and t3
about 130 ps (6%) early, which shortens the word line. In the sense bench t3 also drives the two
gates of its glitch edge, which the slices do not have. A shorter word line makes the write
slice harder, not easier. The disturb slice starts A's internal nodes against word 1 in its
second event too, and keeps its rail low throughout, so that event is 36 mV harder than in the
full bench.

## Results

Each row was run with `signoff sim` at its corner with 30 samples, two runs at once, while the
machine carried about six other simulations (load average 6 on 8 cores).

| Row | Figure | Printed beside it | Time per sample (s) | Peak memory (MB) |
|---|---|---|---|---|
| sense_mismatch | 0 wrong values | split at sae 747 to 1169 mV | 4.5 | 248 |
| collision_mismatch | 0 cells not written | crossing 576 to 745 ps ahead of A's word-line fall | 6.9 | 430 |
| disturb_mismatch | 0 flipped cells | smallest differential 1393 to 1433 mV | 6.2 | 279 |

The three rows cost 134, 207 and 187 s, 8.8 CPU-minutes together. The times are the elapsed
times that ngspice reports. With the machine at a load of about 4, sense_mismatch took 86 s
and collision_mismatch 162 s. At ss and fs the operating point still needs gmin stepping, 1 to
2 s of each collision sample.
