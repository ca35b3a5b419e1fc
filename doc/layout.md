# Layout

The array is drawn by layout/array.tcl in Magic from the kit's devices under the ordinary
logic rules. `make layout` writes build/layout/array.gds and array_crit.gds. The pair tile
holds the 20 transistors of dp10_pair with the sizes of the schematic, and the load tile holds
the 12 transistors of dp10_load. Both arrays are 16 rows by 8 pairs inside a ring of dummy
tiles.

![pair tile](layout_tile.png)

The pictures of the tile and the array are rendered from build/layout by
scripts/render_layout.py (`make plots`).

## Pair tile

The tile is 5.6 um wide and 6.3 um tall (35.28 um2). Its lower half belongs to port A and its
upper half to port B, and the upper half is the lower half turned over.

Each half holds two storage strips. The t strip runs q0, word-0 Y gate, t node, word-1 Y gate,
q1 from left to right, and the c strip runs qn1, Y gate, c node, Y gate, qn0. An X device
hangs down from the middle of each strip to the shared edge, so the internal nodes ta, ca, tb
and cb are diffusion only and carry no contact. The word-line poly crosses both X branches
and is contacted once per tile between them.

- The storage contacts sit 0.34 um from the Y gates instead of the minimum 0.215 um. This
  makes room for the li columns that carry q0, q1, qn1 and qn0 from the port-A strips to the
  port-B strips past the Y gate contacts.
- The two inverter pairs sit at the right, one per half, with both PMOS pairs in one nwell
  band across the middle of the tile. The storage columns reach them on four met1 lines.
- Every tile has a substrate tap on each edge, shared with the next row, and an nwell tap on
  the vdd line.

Rows alternate in orientation, so each row shares its bit-line contacts with the next row on
one edge (port A on even boundaries, port B on odd ones) and its substrate taps on the other.
Odd pairs are mirrored left to right. A pair's by1 track then meets the next pair's by1, and
its abl track meets the next pair's abl, so no port-B Y line runs beside a port-A bit-line.

### Junctions

Magic splits a shared diffusion between its devices. The drawn junction areas of one tile
(um2, from the extraction of the whole `signoff run signoff/array.toml`) are below, beside the
schematic's.

| Device | Drain, drawn | Source, drawn | Drain and source, schematic |
|---|---|---|---|
| X (bit-line side, internal side) | 0.0588 | 0.1274 | 0.061, 0.061 |
| Y (internal side, storage side) | 0.1274 | 0.1722 | 0.122, 0.061 |
| Pull-down (storage side, vss) | 0.3276 | 0.1176 | 0.244, 0.244 |
| Pull-up (storage side, vdda) | 0.1638 | 0.0588 | 0.122, 0.122 |

Each internal node (ta, ca, tb, cb) holds 0.38 um2 of junction against 0.305 um2 in the
schematic, and each storage node 0.84 um2 against 0.49 um2. The internal nodes grow less than
the storage nodes, but the charge-sharing ratio of the architecture (both ports' internal nodes
below 40% of the storage node) has not been rechecked on the extracted array.

### Tracks

Vertical tracks are met2, 0.26 um wide on a 0.56 um pitch.

| Track | x (um) | Net |
|---|---|---|
| 0 | 0.28 | abl |
| 1 | 0.84 | ablb |
| 2 | 1.40 | vss shield |
| 3 | 1.96 | bbl |
| 4 | 2.52 | bblb |
| 5 | 3.08 | vss shield |
| 6 | 3.64 | ay0 |
| 7 | 4.20 | ay1 |
| 8 | 4.76 | by0 |
| 9 | 5.32 | by1 |

Horizontal lines are met1 and run the full tile width, except the bit-line straps, the Y gate
straps and the storage lines. The port-B half holds its lines at 6.3 um minus the heights of
the port-A half.

| Line | y (um), port-A half | Net, port-A half | Net, port-B half |
|---|---|---|---|
| Bit-line straps on the shared edge | -0.13 to 0.13 | abl, ablb | bbl, bblb |
| Word line | 0.27 to 0.50 | awl | bwl |
| vss line, with vias to both shields | 0.64 to 0.90 | vss | vss |
| Y gate strap to the word-0 track | 1.195 to 1.455 | ay0 | by0 |
| Y gate strap to the word-1 track | 1.595 to 1.855 | ay1 | by1 |
| Storage lines | 2.00 to 2.23, 2.37 to 2.60 | q0, qn0 | q1, qn1 |
| Supply | 2.74 to 2.97 | vdda | vdd |

## Arrays

![array with its ring](layout_array.png)

The top cell places the tiles, carries the four Y lines of all eight pairs to met3 buses
below the ring, and ties the vdda and vdd lines of every row to two met2 straps right of the
array. Ports are labelled on metal in the top cell: the bit-lines at the row-0 end (the sense
amplifier side), the word lines at the bit-0 end (the decoder side), the Y buses, the two
straps and the first vss shield.

A ring of dummy tiles surrounds the 16 by 8 tiles, so every edge cell sees the same
neighbours as an inner one. The dummies are the pair tile with every device shorted to vss,
which LVS drops. Three kinds are drawn.

- The ring rows below row 0 and above row 15 share their port-A edge with the array. They
  leave out the X devices on that edge, because those would sit on the real bit-line contacts,
  and they make no via onto the real bit-line, Y and supply tracks that pass through them.
- The ring columns own their tracks and keep every via. Their word lines stop 0.14 um short of
  the array, because LVS kept their shorted X devices while the gates were on the real word
  lines.
- The corners are ring columns whose word lines join the ring rows.

The ring rows add 12% to each bit-line and Y track, and the ring takes the area from 4515.8 um2
of tiles to 6828.6 um2 with the buses and straps.

array_crit has pair tiles on row 15 and bit 7 and load tiles elsewhere. The LVS schematics are
build/spice/drawn/array.spice and array_crit.spice, which scripts/gen_array.tcl writes from the
wire-free tiles dp10_pair_drawn and dp10_load_drawn.

## Results

Every figure is from `signoff run signoff/array.toml` and `signoff run signoff/array_crit.toml`
on this layout, with the extracted capacitance. Times and memory of drc and lvs are from runs
with `--only drc` and `--only lvs` under `/usr/bin/time -v`, whose peak is the largest single
process.

| Check | array | array_crit |
|---|---|---|
| drc (KLayout deck and Magic) | 0 errors, 10 s, 413 MB | 0 errors, 9 s, 410 MB |
| lvs | match, 7 s, 167 MB | match, 5 s, 163 MB |
| Area (area_um2) | 6828.6 um2 | 6828.6 um2 |
| Extracted wiring (wiring_fF) | 3387.2 fF | 2680.2 fF |

The row read_current is the smaller of the two ports' currents of row 15, bit 7, word 1
holding 0, drawn from the sense-amplifier end of abl7 and bbl7 with the word line and the Y
line of word 1 on.

| Corner | array (uA) | array_crit (uA) | ngspice time, array (s) | Peak, array (MB) |
|---|---|---|---|---|
| tt | 92.15 | 92.15 | 180 | 2781 |
| ss | 59.51 | 59.50 | 180 | 2781 |
| ff | 122.36 | 122.37 | 168 | 2781 |
| fs | | 61.16 | | |

The row now runs at ss alone on array and at ss and fs on array_crit, where the cell's NMOS
stack conducts least, to keep CI inside its time. The word and Y lines of the read bench were
then driven through kit buffers in place of ideal sources, which gave 58.47 uA on array at ss,
and 58.61 and 61.14 uA on array_crit at ss and fs (`signoff run` of each configuration at commit
2a85ed0, 158 s and 82 s per run). The tt and ff figures above are from the
earlier runs of this layout at tt, ss and ff, two runs at once on a shared machine, whose times
moved by up to 40% between runs of the same deck. The ss and fs figures of array_crit (59.50 and
61.16 uA, 163.8 s for both runs, 2115 MB) and the ss figure of array (59.51 uA, 152.3 s, 2781
MB) are from `signoff run -j 2` of each configuration after that change.

The limit is 8.3 uA. The split at sae must reach 104 mV (Read path, Split required at sae)
within about 0.6 ns from the far-end word line to sae at ss (Read path, Dummy word line). The
read path counts 20 to 30 fF per bit-line, and the extraction adds 18 fF of wiring to the
worst line (below), so we take 48 fF, and 104 mV x 48 fF / 0.6 ns is 8.3 uA. The current is
taken with the bit-line at vdd, a few percent above its mean over the first 104 mV. fs gives 61.16 uA on
array_crit, so ss is the lower of the two slow-NMOS corners.

## Wiring against the estimate

The extracted array loads its lines more than the tile estimate of the schematic arrays (a 5.6
by 4.6 um tile). The benches of signoff/tiadp10.toml simulate the extraction itself, so the
estimate now serves only the schematic arrays. The figures below are wiring only, from the
extraction of `signoff extract signoff/array.toml array`, with device junctions in the devices.

| Line | Extracted | Estimate for 16 rows or 8 pairs |
|---|---|---|
| abl, ablb, bbl, bblb of bit 7 | 27.5, 33.2, 31.1, 29.8 fF | 12.8 fF plus 2.4 fF to the pair partner |
| Same-port partner (abl7 to ablb7) | 10.0 fF | 2.4 fF |
| Across the first shield (ablb7 to bbl7) | 0.44 fF | 0.48 fF |
| Across the second shield (bblb7 to ay0) | 0.56 fF | 0.48 fF |
| Neighbouring bits of one port (abl5 to abl6) | 9.8 fF | none |
| Word line awl15 | 15.0 fF | 8.8 fF |
| Y lines ay0, ay1, by0, by1 | 386, 407, 425, 355 fF | 200 fF planned for the first Y driver |

- The tile is 1.7 um taller than the estimate, which adds 37% to every bit-line and Y line,
  and the ring rows add 12% more.
- Coupling across the shields stays at the estimate, so the 50 mV of cross-port coupling in the
  read budget still holds on the drawn array.
- The pair partners couple 10.0 fF instead of 2.4 fF. The falling line of a read pulls its
  partner down by about a fifth of its own swing, which takes about a fifth off the split.
- The true lines of neighbouring pairs meet without a shield, because odd pairs are mirrored.
  On the extracted array this lost writes of 1 in bits 1 and 6 beside columns writing 0, until
  the write driver was given devices that hold the line left high (note on writes lost beside a
  column writing 0).
- The Y lines are about twice the load that the Y decoder drivers were sized for, and the two Y
  lines of a port couple 131 to 148 fF to each other (note on Y-line load).

## Not done

- The ring rows have no X devices on their port-A edge, so the X devices of rows 0 and 15 see
  a bare contact edge where inner rows see the next row's X devices.
- The tile is 37% larger than the estimate.
