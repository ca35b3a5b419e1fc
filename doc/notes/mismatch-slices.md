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
| collision_mismatch | fs | both ports: one pair of row 15, each port's precharge, write driver and sense amplifier and its whole timing, and port A's next column | A writes a 0 to 1 beside a column writing 0, B reads the same word 0.7 ns later |
| disturb_mismatch | sf | port A as in the sense slice with its next column, port B's go register and Y decoder | A reads word 1 of row 15 beside a column reading 0 while B's Y line switches onto word 1, first on the same edge, then 1.0 ns later, from worst-level internal nodes |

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

The slices simulate the schematic of the blocks with the wiring of the drawn array. The wiring
is Magic's extraction of the array (the pex netlist of `signoff run signoff/array.toml`,
capacitance only), read line by line. The tiles are dp10_pair_drawn and dp10_load_drawn, which
hold the schematic's devices without wire loads. Magic gives the drawn devices larger junctions
than the schematic (Layout, Junctions), and the slices keep the schematic's.

The wiring of one column over its 16 rows and the ring rows is spice/dp10_column_wires.spice,
taken from bit 1. The sense bench gives each of its eight columns one. The capacitors hold no
resistance, so a line carries its whole wiring in one place.

| Line | Extracted (fF) | Kept as coupling (fF) | Estimate before (fF) |
|---|---|---|---|
| abl, bits 1 to 6 | 27.6 | 10.0 to ablb, 9.8 to the next pair's abl | 15.2, with 2.4 to ablb |
| ablb | 33.2 | 10.0 to abl, 0.44 to bbl, 0.30 to bblb | 15.7 |
| bbl | 31.1 | 9.7 to bblb | 15.7 |
| bblb | 29.8 | 9.7 to bbl | 15.7 |
| Word line of one row | 15.0 to 15.5 | | 9.6 |
| Y lines ay0, ay1, by0, by1 | 386, 407, 425, 355 | 131 ay0 to ay1, 148 by0 to by1, 87 ay1 to by0 | 102 |

Each bit-line also keeps its coupling to the Y lines (up to 0.66 fF each) and to the word
line of the accessed row (0.08 to 0.33 fF). Its coupling to the word lines of the idle rows, to
the storage nodes of the column and to the supplies goes to ground, and so does a word line's
coupling to the Y lines.

Odd pairs are mirrored, so in bits 1 to 6 abl runs beside the next pair's abl. Each slice
takes its column as one of these, and the next pair's abl does what a column with the opposite
value would do in the same access.

| Bench | Next pair's abl |
|---|---|
| sense | column 1, which port A writes with 0 while it writes column 0 with 1 |
| sense_mismatch | held high by its precharge, as port A is idle |
| collision_mismatch | a column of port A with its precharge, write driver and sense amplifier, writing 0 into a load tile on row 15 |
| disturb_mismatch | the same column reading 0 from a load tile, whose storage nodes on vss pull down both of its lines, a little faster than a cell |

The devices of the rest of the array were measured with benches/unit_slice_loads.sp (a unit
deck outside CI, like the other unit decks), which ramps one node at a time over 1 ns against
the real blocks and integrates the source current. Every other node sits at its level during a
read. The tile loads are from dp10_load_drawn, so they hold junctions and gates only, and the
control lines carry the wire the periphery gives them. The figures are from plain ngspice runs
of the deck at each corner. The slices take the figures of their own corner, and the sense
bench takes the ss figures at every corner.

| Load | ss | fs | sf |
|---|---|---|---|
| Bit-line junctions, per tile (fF) | 0.254 | 0.267 | 0.211 |
| Word-line gates, per tile (fF) | 0.575 | 0.590 | 0.532 |
| Y-line gates, per tile (fF) | 0.990 | 0.984 | 1.090 |
| sae, per sense amplifier (fF) | 3.97 | 4.20 | 4.45 |
| pch_n, per precharge (fF) | 4.04 | 4.35 | 4.61 |
| wen, per write driver (fF) | 9.53 | 9.62 | 10.1 |
| wlen, whole row decoder (fF) | 27.6 | 29.0 | 29.0 |

The slices leave out the wiring of the row-15 pair's own nodes. The extraction gives each
storage node 2.1 to 2.6 fF, of which 0.53 to 0.82 fF is to the other node of its cell and up to
0.43 fF to a Y line, and each internal node 0.03 fF. Added by hand to the slices without
mismatch (plain ngspice), it left the sense split within 1 mV, raised the disturb slice's
smallest differential by 19 mV, and took the collision slice's crossing from 357 ps to 236 ps
ahead of A's word-line fall.

The slices copy the row-15 gate and word-line driver of the row decoder instead of placing the
whole decoder, whose other 15 rows only load wlen. With the real decoder in the sense slice the
word line rose 10 ps later at ss, and the bench ran 9.0 s instead of 5.2 s.

The transient steps are at most 40 ps. Against 10 ps steps at nominal, sae came 24 ps later
and the split 17 mV larger in the sense slice, and the write margin of the collision slice was
15 ps larger.

## Check against the full benches

Each slice was run at its corner without mismatch and compared with the full bench at the same
corner, with measures added to a copy of the full deck. Both sides of this check had the
estimated wiring of the schematic tiles, and it has not been repeated with the extracted wiring.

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

Every figure below is from `signoff sim signoff/tiadp10.toml BENCH --corner C`, with
`--samples 30` for the mismatch rows, two runs at once while the machine carried about six
other simulations (load average 6 to 8 on 8 cores). The estimated wiring is the run at commit
025c1d3 and the extracted wiring the run at commit 2d8937e. Both are the schematic of the blocks,
the second with the extracted wiring.

| Row | Corner | Figure | Estimated wiring | Extracted wiring |
|---|---|---|---|---|
| sense_mismatch | ss | wrong values | 0 | 0 |
| | | split at sae (mV) | 719 to 1133 | 449 to 741 |
| collision_mismatch | fs | cells not written | 0 | 4 (samples 6, 14, 19, 21) |
| | | crossing ahead of A's word-line fall (ps) | 590 to 748 | 93 to 567 in the other 26 |
| disturb_mismatch | sf | flipped cells | 0 | 0 |
| | | smallest differential (mV) | 1394 to 1431 | 1428 to 1480 |
| sense_split, sense_resolve | ss | split_mv, errors | 920.5, 0 | 608.8, 0 |
| | | tail_margin_ps | 60.3 | 58.7 |
| sense_split, sense_resolve | fs | split_mv, errors | 742.4, 0 | 486.9, 0 |
| | | tail_margin_ps | 37.8 | 30.1 |

The sense bench made 12 accesses in every run. The collision row now fails, and the note
"Writes of 1 lost in the collision slice beside a column writing 0" gives the probe and the fix
we propose. Without mismatch the disturb slice went from 1414 to 1450 mV. Putting back the
estimate's 0.3 fF strap on the internal nodes takes 12 mV of that away, and putting back the
old Y-line loads 20 mV (plain ngspice runs of the nominal slice). The heavier Y lines rise more
slowly, so a Y driver sized for them will give some of this back.

| Run | Time per sample or run, estimated (s) | Extracted (s) | Peak memory, extracted (MB) |
|---|---|---|---|
| sense_mismatch at ss | 5.4 | 4.3 | 249 |
| collision_mismatch at fs | 7.7 | 7.6 | 463 |
| disturb_mismatch at sf | 5.9 | 5.6 | 311 |
| sense at ss | 278 | 272 | 1699 |
| sense at fs | 300 | 268 | 1699 |

The three mismatch rows cost 570 s with the estimated wiring and 525 s with the extracted
wiring (8.8 CPU-minutes). The times are the elapsed times that ngspice reports. At ss and fs
the operating point still needs gmin stepping, 1 to 2 s of each collision sample.
