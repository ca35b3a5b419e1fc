# Y lines heavier than the Y driver's sizing

Each port's Y decoder drives y0 and y1 through a NAND3 of yen, the address and the other
line's low detector, followed by an inverting driver with a high-Vt PMOS. The first cut sized
the driver for about 200 fF per line (16 um PMOS, 5 um NMOS). The extraction of the drawn
array gives 355 to 425 fF of wiring per line (Layout, Wiring against the estimate), and the
gates of the 256 Y devices on each line add 123 fF at ss. Most of the wiring couples to the
neighbouring Y lines:

| Line | Wiring (fF) | To the other line of its port (fF) | To the other port's line (fF) | To vss (fF) |
|---|---|---|---|---|
| ay0 | 386 | 130.6 (ay1) | 5.5 (by0) | 165.5 |
| ay1 | 407 | 130.6 (ay0) | 86.7 (by0) | 64.2 |
| by0 | 425 | 148.4 (by1) | 86.7 (ay1) | 102.4 |
| by1 | 355 | 148.4 (by0) | 5.1 (ay1) | 67.8 |

The heavier load delays the selected line, and the read path expects the Y line to be up
before t1 (Read path, Timing chain). The coupling lifts the idle line of the port when the
selected line rises, and the other port's line adds to it when both ports switch on one edge.
The idle line opens the Y devices of the other word in every row, so a lift that reaches the
Y devices' threshold shorts the two cells of a pair through the internal nodes. Only the
idle line's driver NMOS holds it low.

## Unit deck

benches/unit_y_decoder.sp now loads the decoder as follows.

- Both lines carry the wiring of by0, the heaviest line. 148.4 fF couples y0 to y1, and the
  rest goes to vss, except 87 fF of y0 that couples to the other port's Y line.
- Each line carries 16 rows of eight cells' Y devices (two gates per cell) with source and
  drain on vss.
- The other port's line is driven by a copy of the decoder behind its own go register, so its
  edges follow the corner and the driver sizes. It carries only its wiring, which makes its
  edges faster than in the array. It rises on the same clock edge as y1 in the access at 7 ns,
  falls inside that access, falls about as y0 rises at 12 ns, and rises and falls by itself
  while y0 is idle after 18.5 ns.
- go and a0 come from a dfrtp_2 and a dfxtp_1 on one gclk edge, as in port_ctrl, and yen is
  the same buf_2. The address therefore changes while yen rises, which the earlier deck hid
  by setting a0 1.0 ns ahead.
- t1 comes from the delay chain driven by go, with the four t1 gates of port_ctrl as its load.

The deck prints:

| Figure | Meaning |
|---|---|
| errors | selected lines under 90% of vdd plus idle lines over 10% of vdd |
| other_max_v | highest level of an idle line in any access |
| idle_same_v | idle y1 while y0 rises, own port only |
| idle_both_v | idle y0 while y1 and the other port's line rise on one edge |
| idle_other_v | idle y0 while only the other port's line switches |
| delay_ns | go at 50% to the selected line at 50%, worst access |
| rise_ns | selected line from 10 to 90%, worst access |
| t1_ns | go at 50% to t1 at 50% |
| margin_ns | t1 minus the selected line at 90%, worst access |

The selected line must be at 90% at least 0.1 ns before t1 at ss, 1.62 V, -40 C, and the idle
line must stay below 162 mV (10% of 1.62 V) with both aggressors.

## What the probe showed

We ran the deck with the first-cut sizes in plain ngspice at each corner (schematic unit deck
with extracted loads, commit 135c623):

| Corner | errors | idle_same_v (mV) | idle_both_v (mV) | idle_other_v (mV) | delay_ns | rise_ns | t1_ns | margin_ns |
|---|---|---|---|---|---|---|---|---|
| ss, 1.62 V, -40 C | 0 | 33 | 57 | 25 | 0.999 | 1.104 | 0.665 | -0.937 |
| ff, 1.98 V, 125 C | 0 | 101 | 184 | 73 | 0.346 | 0.477 | 0.369 | -0.287 |
| fs, 1.62 V, -40 C | 0 | 72 | 128 | 48 | 0.481 | 0.519 | 0.509 | -0.308 |
| tt, 1.8 V, 25 C | 0 | 65 | 117 | 45 | 0.490 | 0.633 | 0.439 | -0.461 |

The selected line reaches 90% 0.94 ns after t1 at ss. The saved nodes of the first access at
ss split the time from go as follows: 0.23 ns to yen, 0.11 ns to the driver gate at 50%,
0.55 ns to the line at 50% and another 0.55 ns to 90%. The 16 um PMOS charging the line takes
1.1 of the 1.44 ns. The break edge, from the fall of yen to the falling line at 10%, takes
0.83 ns.

t1 follows go by 0.67 ns at ss and not by the 1.0 ns that the delay chain's comment gives. The
unit deck of the chain loads t1 with a buf_4, an inv_2 and 3 fF and gives 0.97 ns from its
input, while port_ctrl loads t1 with four gate inputs only. The mismatch slices and the sense
bench agree with 0.61 to 0.62 ns (Mismatch runs on slices of the array, Check against the
full benches).

The idle line is highest at ff, where it reaches 184 mV when y1 and the other port's line
rise on one edge. The peak falls at y1's 50% crossing, with the other port's line at 1.43 V
and the idle line's driver gate fully on, so the 5 um NMOS is too weak to sink both coupling
currents. This stays under 10% of 1.98 V, so errors is 0, but it is above 162 mV.

The address complement a0_n crosses 53 ps after yen at ss, so for that time the NAND of the
last access is still enabled. With the first-cut sizes the idle y1 stays at 33 mV, because
the NAND and driver are too slow to follow.
