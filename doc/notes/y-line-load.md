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

The heavier load delays the selected line. The read path first expected the Y line to be up
before t1, and now requires it settled before the word line reaches the pair (Read path,
Y-line settling). The coupling lifts the idle line of the port when the
selected line rises, and the other port's line adds to it when both ports switch on one edge.
The idle line opens the Y devices of the other word in every row, so a lift that reaches the
Y devices' threshold shorts the two cells of a pair through the internal nodes. Only the
idle line's driver NMOS holds it low.

## First unit deck

The first unit deck with extracted loads (benches/unit_y_decoder.sp at commit 135c623) loaded
the decoder as follows. The deck that now holds the rule keeps these loads (Unit deck with
the port timing, below).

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

That deck printed:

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

It held the selected line to 90% at least 0.1 ns before t1 at ss, 1.62 V, -40 C, and the idle
line below 162 mV (10% of 1.62 V) with both aggressors. We still hold the idle line to 162 mV
at every corner, because the threshold of the Y devices does not follow vdd.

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
bench, which signoff runs with the kit's combined models, give 0.61 to 0.62 ns (Mismatch runs
on slices of the array, Check against the full benches), and so does this deck with those
models (Figures below).

The idle line is highest at ff, where it reaches 184 mV when y1 and the other port's line
rise on one edge. The peak falls at y1's 50% crossing, with the other port's line at 1.43 V
and the idle line's driver gate fully on, so the 5 um NMOS is too weak to sink both coupling
currents. This stays under 10% of 1.98 V, so errors is 0, but it is above the limit we hold.

The address complement a0_n crosses 53 ps after yen at ss, so for that time the NAND of the
last access is still enabled. With the first-cut sizes the idle y0 stays under 60 mV,
because the NAND and driver are too slow to follow.

## Fix

We sized the drivers for the extracted load and moved the address complement off the register.

| Device | First cut (um) | For the extracted load (um), before the power cut below |
|---|---|---|
| Driver PMOS, high Vt (xy0_p, xy1_p) | 16 | 80 |
| Driver NMOS (xy0_n, xy1_n) | 5 | 22 |
| NAND3 yen NMOS (xy0_ne, xy1_ne) | 2.1 | 5 |
| NAND3 address NMOS (xy0_na, xy1_na) | 3.5 | 6 |
| NAND3 interlock NMOS (xy0_nl, xy1_nl) | 3.5 | 14 |
| NAND3 yen PMOS (xy0_pe, xy1_pe) | 1.68 | 4 |
| NAND3 address and interlock PMOS | 1.68 | 1.68 |
| Address complement, PMOS high Vt and NMOS (xa0_p, xa0_n) | 1.26, 0.42 | 2.52, 1.26 |
| Address buffer for the y1 NAND, PMOS high Vt and NMOS (xa0b_p, xa0b_n) | none | 2.52, 1.68 |

- The driver PMOS was swept from 32 to 96 um with the stack scaled to it. Beyond about 80 um
  the larger driver gate and the heavier yen (both NAND3s load the buf_2 in port_ctrl) cost
  more than the line gains. From 56 to 96 um the margin to t1 stays between -0.17 and
  -0.27 ns at ss.
- The driver NMOS is set by the idle line at ff. With 12 um (and a 64 um PMOS) the idle y0
  reached 175 mV when both neighbours rose on one edge, and with 22 um it reaches 110 mV. It
  also makes the break edge faster.
- The interlock NMOS is wide because its input loads only the small low detector of the
  other line. The yen NMOS and PMOS are kept small, because every micron of gate on yen adds
  about 8 ps to go-to-yen at ss.
- The address race limits the address NMOS. With the stack widened and the y1 NAND still on
  the register, a trial (48 um PMOS, 10 um address and interlock NMOS) had a0_n crossing
  0.34 ns after yen at ss, and the idle y0 rose to 1.64 V, a full wrong selection. The
  register now drives only the complement inverter, and a second inverter (a0_b) drives the
  y1 NAND.

With these sizes a0_n and a0_b settle ahead of yen at every corner, and the break edge is
faster than in the first cut (deck above with extra measures):

| Corner | a0_n ahead of yen (ps) | a0_b ahead of yen (ps) | Break, yen fall to line at 10%, first cut (ps) | Break, now (ps) |
|---|---|---|---|---|
| ss, 1.62 V, -40 C | 180 | 189 | 829 | 712 |
| ff, 1.98 V, 125 C | 89 | 50 | 543 | 328 |
| fs, 1.62 V, -40 C | 140 | 107 | 623 | 396 |
| tt, 1.8 V, 25 C | 102 | 84 | 590 | 421 |

The PMOS of the driver and of both address inverters are high Vt, because each holds off the
full supply in retention. A deck of one decoder with yen low and its lines on 550 fF, averaged
over 10 ns of a transient at ff, 1.98 V, 125 C, gives 2.2 to 3.7 nA for the first cut and 8.6
to 8.8 nA now, depending on a0. Two ports therefore add about 0.01 uA to the retention
current.

## Figures

Schematic unit deck with extracted loads, plain ngspice 45 with one thread, deck at commit
135c623 and decoder at commit 3972577:

| Corner | errors | idle_same_v (mV) | idle_both_v (mV) | idle_other_v (mV) | delay_ns | rise_ns | t1_ns | margin_ns |
|---|---|---|---|---|---|---|---|---|
| ss, 1.62 V, -40 C | 0 | 30 | 46 | 19 | 0.719 | 0.239 | 0.665 | -0.186 |
| ff, 1.98 V, 125 C | 0 | 68 | 110 | 48 | 0.271 | 0.141 | 0.369 | 0.027 |
| fs, 1.62 V, -40 C | 0 | 60 | 89 | 36 | 0.411 | 0.134 | 0.508 | 0.029 |
| tt, 1.8 V, 25 C | 0 | 50 | 84 | 32 | 0.383 | 0.160 | 0.438 | -0.028 |
| sf, 1.62 V, 125 C | 0 | 30 | 51 | 21 | 0.601 | 0.299 | 0.653 | -0.113 |
| ss, 1.62 V, 125 C | 0 | 43 | 69 | 29 | 0.713 | 0.308 | 0.753 | -0.132 |

The first cut gave 0.905 ns, 1.168 ns and -0.904 ns (delay, rise, margin) at sf and 0.945 ns,
1.079 ns and -0.813 ns at ss, 125 C.

The figures above use the ngspice corner sections of the kit. With the combined models and
the high resistance and capacitance of the ss corner, as signoff sets them, the same deck at
ss and -40 C gives t1 0.615 ns after go, delay 0.629 ns, rise 0.235 ns and margin -0.155 ns
(first cut 0.851 ns, 0.996 ns and -0.811 ns). The t1 figure then matches the sense bench.

The idle line stays within its limit at every corner, and ff gives the highest (110 mV).

We also ran the disturb and collision slices without mismatch in plain ngspice. Both still
pass. The faster Y edge takes 53 mV off the smallest cell differential of the disturb slice at
sf (1428 to 1375 mV) and 25 mV at fs, and 8 ps off the write margin of the collision slice at
fs (501 to 492 ps).

## Settling before t1

With these sizes the selected line still reached 90% 0.19 ns after t1 at ss, 1.62 V, -40 C.
From go it took 0.85 ns, of which 0.32 ns was go to yen through the buf_2 of port_ctrl, so the
decoder could not close this alone. A trial with two more inverters between the NAND3 and the
driver gave -0.19 ns, and one with yen from a buf_8 gave +0.02 ns. In the sense slice the word
line reached 50% 1.45 ns after go at ss, 0.6 ns after the Y line was at 90%.

## Rule against the word line

A read does not depend on the Y line being up at t1. The X devices conduct only as the word
line passes about half of vdd, and until then the internal nodes are cut from the bit-lines,
so the cell has until that point to restore them. The rule is now (Read path, Y-line settling):
the selected Y line above 90% of vdd and the port's other Y line below 10% of vdd before the
word line of the accessed row reaches 50% of vdd at the farthest pair, with at least 0.1 ns of
lead at every corner. The Y decoder and the delay chain are unchanged.

## Unit deck with the port timing

benches/unit_y_decoder.sp keeps the Y-line loads of the first deck (by0's wiring on both lines,
the coupling between them and to the other port's line, 256 Y gates on each) and now times
both lines from the real port.

- port_ctrl, the delay chain and the dummy row of one port give go, yen, t1, wlen, t2 and t3, so
  the access ends itself and the lockout decides when the next edge is taken.
- The row decoder drives 16 word lines, each with 16 X devices on precharged bit-lines and the
  extracted wiring of bwl15 (15.1 fF). Every access reads row 15 with the row registers
  unchanged, which gives the earliest word line.
- Eight columns (precharge, write driver, sense amplifier) load pch_n, wen and sae.
- The first access starts from the operating point, the settled idle state, with the registers
  on word 1 of row 15, and reads word 0.
- The second reads word 1 on an edge made from the fall of t3 of the first, the earliest edge
  that the lockout takes. y0 breaks at the end of the first access and y1 makes, while the
  other port's line rises on the same edge beside the idle y0.
- The third reads word 0 while the other port's line falls beside y0.
- The fourth reads word 1 while the other port's line rises by itself during the word line.

The deck writes its samples, and scripts/y_margin.tcl finds each access from go, and prints:

| Figure | Meaning |
|---|---|
| margin_ns | smallest lead, word line at 50% less the later of the selected line settled above 90% and the other line settled below 10% |
| errors | accesses in which either line leaves its level while the word line is high |
| settle_ns | go at 50% to both lines settled, worst access |
| word_line_ns | go at 50% to the word line at 50%, earliest access |
| idle_max_v | highest level of the other line in any access |

A line that is already past its level when go rises counts as settled at go, and a dip back
through the level before the word line counts from its last crossing. The tests in
tests/measure/test_measure.tcl run the script on cases in tests/cases/y_margin with known leads,
swapped words, a late selected line, a late idle line, a dip and a bump, and on bad inputs.

## Aggressor alignment

The other port's line slows y0 most when it falls during y0's rise. We swept the time of its
reset in the third access at ss, driven from a source for the sweep, and took the lead of that
access (the blocks' schematics with the extracted loads, in the worktree before commit 114aaa2,
`signoff sim` with alterparam):

| Other line at 50% less y0 at 50% (ps) | -537 | -334 | -157 | -43 | 20 | 81 | 137 | 188 | 282 | 473 |
|---|---|---|---|---|---|---|---|---|---|---|
| Lead (ps) | 563 | 562 | 542 | 535 | 531 | 528 | 537 | 549 | 566 | 564 |

The falling neighbour costs up to 38 ps of lead. The deck now resets that line from its clock
pin through a clkdlybuf4s25_1, which puts its 50% crossing 46, -29, -12, 87 and 39 ps from that
of y0 at ss, ff, fs, sf and tt, inside the band that gives the least lead.

## Figures against the word line

The blocks' schematics with the extracted Y-line and word-line loads, `signoff sim` at each
corner with the combined models, commit 114aaa2. The lead is given for each access. The time
is user time from `/usr/bin/time -v`, and every run peaked at 1584 MB.

| Corner | Access 1, first after idle (ns) | Access 2, earliest edge (ns) | Access 3, neighbour falling (ns) | Access 4 (ns) | margin_ns | errors | settle_ns | word_line_ns | idle_max_v (mV) | User time (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| ss, 1.62 V, -40 C | 0.578 | 0.561 | 0.529 | 0.562 | 0.529 | 0 | 0.781 | 1.310 | 40 | 85 |
| ff, 1.98 V, 125 C | 0.293 | 0.281 | 0.270 | 0.284 | 0.270 | 0 | 0.446 | 0.716 | 94 | 108 |
| fs, 1.62 V, -40 C | 0.504 | 0.493 | 0.473 | 0.493 | 0.473 | 0 | 0.572 | 1.045 | 50 | 89 |
| sf, 1.62 V, 125 C | 0.506 | 0.488 | 0.467 | 0.488 | 0.467 | 0 | 0.624 | 1.089 | 64 | 134 |
| tt, 1.8 V, 25 C | 0.379 | 0.367 | 0.348 | 0.368 | 0.348 | 0 | 0.503 | 0.851 | 67 | 94 |

- ff gives the least lead, 0.27 ns, because the word line follows t1 by only 0.33 ns there
  against 0.70 ns at ss, while the Y line settles within 0.17 ns of t1 at every corner.
- In the worst access the selected line settles 0.165, 0.054, 0.066, 0.003 and 0.055 ns after t1
  at ss, ff, fs, sf and tt, so the rule against t1 is still missed at every corner.
- The line of the first access has fallen under 10% at least 1.28 ns (ff) before the second
  access's go, so the break edge never sets the lead. The other line stays under 10% at every
  corner, and under the 162 mV that we hold it to.
- The other port's line of the fourth access rises while the word line is high at every corner,
  and falls after it.

## Crossings

We also ran the deck at three crossings of supply and temperature (same deck and commit,
`signoff sim` with `--at`):

| Run | margin_ns | errors | settle_ns | word_line_ns | idle_max_v (mV) | User time (s) |
|---|---|---|---|---|---|---|
| ff, 1.98 V, -40 C | 0.223 | 0 | 0.384 | 0.607 | 51 | 125 |
| ff, 1.62 V, 125 C | 0.402 | 0 | 0.577 | 0.978 | 70 | 106 |
| ss, 1.62 V, 125 C | 0.588 | 0 | 0.703 | 1.291 | 68 | 133 |

Fast and cold gives the least lead of all runs, so it has its own row (y_line_margin_ff_cold),
which a run of the rows at ff confirmed at 0.223 ns.

## Mismatch

We ran the deck at ff with ten mismatch samples, through a copy of the configuration with the
margin row given samples (the blocks' schematics with the extracted loads, the circuit of
commit 114aaa2 in the worktree before it was committed, `signoff sim -j 1`, 1094 s of user time
for the nominal run and the ten samples, 1584 MB peak). The lead ranged from 0.261 to 0.291 ns, with a mean of 0.276 ns and a sigma of
8.9 ps, so 3 sigma is about 27 ps. The nominal run gave 0.270 ns.

The 0.1 ns of the row holds this 27 ps, under 10 ps for the metal of the Y line (a 0.4 um met3
bus of about 50 um and eight 117 um met2 tracks, at most 145 mohm per square, each track
loaded by an eighth of the line) and supply droop under the Y drivers, which the deck's ideal
supply cannot show.

## Driver cut for power

The power split of the toggle pattern (note on power) put each port's Y decoder at 0.056 mW,
almost all of it the gate of the 80 um driver PMOS and 22 um NMOS, charged on every access, and
each Y line at 0.185 mW. The lead against the word line was more than the rule needs at every
corner, so we first narrowed the driver PMOS. That first cut kept the NMOS at 22 um, as it
holds the idle line against both neighbours at ff, and the NAND3 as it was, since a lighter
driver gate only makes its edges faster.

Trials, the unit deck with `signoff sim` at each run's corner (the circuits of commit 8a83da8 with
only the driver PMOS changed, in trial worktrees; user time about 105 s and 1.59 GB a run):

| Driver PMOS (um) | ss, -40 C margin_ns | ff, 125 C margin_ns | ff, -40 C margin_ns | fs margin_ns | ff, 125 C idle_max_v (mV) |
|---|---|---|---|---|---|
| 80 (8a83da8) | 0.531 | | 0.224 | | |
| 48 | | 0.231 | 0.171 | 0.416 | 83 |
| 40 | 0.383 | 0.204 | 0.140 | 0.379 | 80 |

The 48 um driver kept 0.171 ns of lead at ff and -40 C against the row's 0.1 ns, and took
0.028 mW off the flip pattern (1.5102 to 1.4826 mW at tt, note on power). Runs of the deck at
every corner on the circuits of commit e15b7ee (48 um):

| Corner | margin_ns | errors | settle_ns | word_line_ns | idle_max_v (mV) | Before the cut, margin_ns (114aaa2) |
|---|---|---|---|---|---|---|
| ss, 1.62 V, -40 C | 0.440 | 0 | 0.871 | 1.310 | 36 | 0.529 |
| ff, 1.98 V, 125 C | 0.231 | 0 | 0.484 | 0.716 | 83 | 0.270 |
| ff, 1.98 V, -40 C | 0.171 | 0 | 0.437 | 0.607 | 45 | 0.223 |
| fs, 1.62 V, -40 C | 0.416 | 0 | 0.629 | 1.045 | 44 | 0.473 |
| sf, 1.62 V, 125 C | 0.406 | 0 | 0.685 | 1.090 | 56 | 0.467 |
| tt, 1.8 V, 25 C | 0.301 | 0 | 0.551 | 0.852 | 60 | 0.348 |

The power pattern with clkb 1.8 ns ahead of clka then gave 1.4976 mW, so we cut further: the
driver NMOS from 22 to 16 um and the NAND3 to a fraction of its width, which a lighter driver
gate allows and which also lightens yen, with the PMOS at 48 or 40 um. Each variant ran the
deck at ss, ff and ff, -40 C in a trial worktree:

| Variant | ss margin_ns | ff margin_ns | ff, -40 C margin_ns | ff idle_max_v (mV) | Power, clkb 1.8 ns ahead (mW) |
|---|---|---|---|---|---|
| 48 um PMOS, 22 um NMOS, NAND3 as before (e15b7ee) | 0.440 | 0.231 | 0.171 | 83 | 1.4976 |
| 48 um PMOS, 16 um NMOS, NAND3 at 0.7 | 0.462 | 0.240 | 0.170 | 111 | 1.4777 |
| 40 um PMOS, 16 um NMOS, NAND3 at 0.6 | 0.406 | 0.206 | 0.132 | 105 | 1.4640 |

We took the last, which keeps 32 ps over the row's 0.1 ns at its worst corner and leaves 2.3%
of power margin at the costliest pattern (note on power). Its NAND3 is 3 um (yen), 3.6 um
(address) and 8.4 um (interlock) NMOS and a 2.4 um yen PMOS. The idle line reaches 105 mV at ff,
under the 162 mV that we hold it to. The address race was not measured again: the NAND3's
address inputs are lighter, so a0_n and a0_b settle no later than before, and the deck's
errors stay at 0 at every corner.

Final runs of the deck, the circuits of commit f5182e6 (`signoff sim`; ss, ff and ff at -40 C in
the trial worktree before that commit with the same circuits, the others on the commit):

| Corner | margin_ns | errors | settle_ns | word_line_ns | idle_max_v (mV) |
|---|---|---|---|---|---|
| ss, 1.62 V, -40 C | 0.406 | 0 | 0.905 | 1.310 | 45 |
| ff, 1.98 V, 125 C | 0.206 | 0 | 0.509 | 0.716 | 105 |
| ff, 1.98 V, -40 C | 0.132 | 0 | 0.476 | 0.608 | 54 |
| fs, 1.62 V, -40 C | 0.372 | 0 | 0.674 | 1.045 | 54 |
| sf, 1.62 V, 125 C | 0.359 | 0 | 0.732 | 1.090 | 70 |
| sf, 1.62 V, -40 C | 0.313 | 0 | 0.875 | 1.187 | 38 |
| tt, 1.8 V, 25 C | 0.266 | 0 | 0.586 | 0.852 | 76 |
| tt, 1.8 V, -40 C | 0.230 | 0 | 0.592 | 0.820 | 60 |

`signoff sim` at a corner also ran the deck at -40 C, for the fast-cold row, so most calls made
two runs: 178, 350, 165, 173 and 193 s of user time at ss, ff, fs, sf and tt, 219 s for ff at
-40 C alone (the ff calls shared the machine with two full-array runs), and 1.55 GB peak in
every run. Fast and cold still gives the least lead, which is the y_line_margin_ff_cold row's
figure. The mismatch samples at ff (above) were not run again on the narrower driver; the 27 ps
they gave at 3 sigma fits in the 0.132 ns.

## After the read word line ends at t2

wlen now comes from t1 through an inverter and an a211oi (note on the read path), so the word
line rises about 0.05 ns later against t1 and the Y line's lead grew at every corner. The Y
driver was left at 40 um. The deck on the circuits of commit d33fef9, `signoff sim` at ff and
`make y-decoder-records` for the others (each call also ran its corner at -40 C):

| Corner | margin_ns | errors | settle_ns | word_line_ns | idle_max_v (mV) |
|---|---|---|---|---|---|
| ff, 1.98 V, 125 C | 0.249 | 0 | 0.509 | 0.758 | 106 |
| ff, 1.98 V, -40 C | 0.177 | 0 | 0.476 | 0.652 | 55 |
| tt, 1.8 V, 25 C | 0.331 | 0 | 0.586 | 0.917 | 76 |
| tt, 1.8 V, -40 C | 0.300 | 0 | 0.592 | 0.892 | 58 |
| ss, 1.62 V, -40 C | 0.534 | 0 | 0.905 | 1.438 | 45 |
| sf, 1.62 V, 125 C | 0.452 | 0 | 0.732 | 1.183 | 70 |
| sf, 1.62 V, -40 C | 0.458 | 0 | 0.875 | 1.332 | 37 |
| fs, 1.62 V, -40 C | 0.442 | 0 | 0.674 | 1.116 | 54 |

ff stays the worst corner at both temperatures, so CI runs the deck there and the other corners
are this recorded run. The ff call took 189 s of user time for its two runs, with 1.59 GB peak.
