# Power on random traffic and on the costliest pattern

The specification's power limit is 1.5 mW at tt with both ports at 100 MHz, one writing and one
reading random data. Port A writes and port B reads in every power bench unless a case says
otherwise, on the full macro with the extracted arrays and every other block from its
schematic. The data are preset by the operating point with the sequencer in ACTIVE, and the
power is the mean of v(vdd) times the supply current from one clock edge to the edge after the
last measured cycle. The input drivers and output loads sit on their own supply, so the figure
is the macro's alone.

The first power row measured ten cycles of one seeded draw and printed 1.416 mW, and later
1.426 mW once the output latches took the sense outputs only while sae is high. A legal pattern
with every address, din and dout bit toggling printed 1.500 mW, at the limit, and a pattern
whose writes also flip every cell of their word printed 1.5102 mW, over it.

## Cause

Nothing in the design held the power to a margin for the worst legal traffic. The row judged
one short draw, and a third of the power goes into the Y lines and their drivers, which switch
on every access whatever the data. The Y drivers had been sized for speed alone, with more lead
on the word line than the Y-line rule needs.

## Fix

- The random row measures 16 cycles (below), and two seeds are compared.
- The power_toggle row runs the costliest pattern found, at 1.5 mW or less.
- The dummy row's start line lost the copy of the wlen load, and the Y driver went from 80 to
  40 um PMOS and from 22 to 16 um NMOS, with its NAND3 scaled to 0.6 (Cuts, below).

## Random traffic and its cycle count

Each cycle draws a write address, write data and a read address that differs from the write
address. A first study ran 60 cycles of the row's own seed (47) with the power of each cycle
printed (power_random_split at tt, 60 cycles, circuits of commit 4e55e6b, extracted arrays). One
cycle's power had a mean of 1.4253 mW and a standard deviation of 0.0388 mW (2.7%), so the mean
of N cycles has a standard error of 2.7% divided by the square root of N.

| Cycles | Running mean (mW) |
|---|---|
| 10 | 1.4289 |
| 20 | 1.4337 |
| 30 | 1.4236 |
| 40 | 1.4274 |
| 50 | 1.4256 |
| 60 | 1.4253 |

A least-squares fit of the 60 cycles to counts taken from the same draw explains 89% of the
scatter. Per event, a toggled write-address bit adds about 10 uW, a toggled read-address bit
13 uW, a toggled din or dout bit 5 to 6 uW, a written bit that flips its cell 6 uW, a change of
word on either port 12 uW, and both ports on the same word of their pairs 33 uW. The last is
the coupling of ay1 and by0 (87 fF of extracted wiring), which is charged whenever one of the
two lines switches without the other.

The row measured 40 cycles after one that settles. With 2.7% per cycle, the mean of 40 lies
within 0.85% of the mean of the traffic at two sigma, and 30 cycles would give 1.0%. The row
now measures 16 cycles, because CI's time is short and the figure does not need that precision:
with the 3% per cycle of the final circuits, the mean of 16 lies within 1.5% of the traffic's
mean at two sigma, about 0.02 mW, against a margin of more than 0.15 mW. The running means of
power_random_long at 10 and 20 cycles (below) lie within 0.65% of its 60-cycle mean.

`make power-seeds` runs 60 cycles of seed 47 with each cycle printed, and the row's 40 cycles
with seed 59. `signoff sim` at tt with benches/records/power.toml, user time and peak memory
from `/usr/bin/time -v`:

| Run | Circuits | Seed | Cycles | power_mw | User time (s) | Peak memory (MB) |
|---|---|---|---|---|---|---|
| power_random_split (the row's draw, split copy) | e15b7ee | 47 | 40 | 1.3612 | 1129 | 4114 |
| power_random_seed | e15b7ee | 59 | 40 | 1.3599 | 1181 | 4108 |
| power_random_long | e15b7ee | 47 | 60 | 1.3597 | 1700 | 4109 |
| power_random_split (the row's draw, split copy) | f5182e6 | 47 | 40 | 1.3278 | 1106 | 4114 |
| power_random_seed | f5182e6 | 59 | 40 | 1.3261 | 1081 | 4108 |

Running means of power_random_long at 10, 20, 30, 40, 50 and 60 cycles: 1.3629, 1.3685,
1.3577, 1.3613, 1.3595 and 1.3597 mW. One cycle's power has a standard deviation of 0.0404 mW
(2.97%) over the 60 cycles, so the mean of 40 lies within 0.94% of the mean of the traffic at
two sigma.

The two seeds agree within 0.10% on the circuits of e15b7ee and within 0.13% on the final
circuits (f5182e6), inside the 1% asked of them, and the row's 40 cycles lie 0.12% from the mean
of 60. The 60-cycle run was not repeated on the final circuits. The row's own figure on them is
in the README.

## The costliest pattern

The fit above names the terms that a port can switch on every cycle. The pattern of two words
switches most of them:

- Port A writes words 0 and 31 in turn, so all five address bits toggle, and writes 0x55 and
  0xaa, so all eight din bits toggle.
- Port B reads words 2 and 29 in turn, which hold 0xa5 and 0x5a, so all five address bits and
  all eight dout bits toggle.
- Both ports move to the other word of their pairs on every access, so each port's Y lines
  switch on every access, and both ports are always on the same word (0 and 2, then 31 and 29),
  which charges the ay1 to by0 coupling on every cycle.
- The reads go to rows 1 and 14 and the writes to rows 0 and 15, so no access collides.

Because the address toggles in every bit, each word is written with the data it already holds,
so no cell flips. The flip patterns cycle the writer through three or seven words instead, so
din still toggles every cycle and every write lands on a word that holds its complement. They
trade address-bit toggles (10 in 3 cycles, or 30 in 7, against 5 a cycle) and half of the
same-word cycles for eight cell flips a write. The pattern of seven words costs the most. The
clock offset between the ports matters as well, by about 0.02 mW (sweep below). We read it as
the 87 fF between ay1 and by0, which each line charges on its own when the two do not switch
together, as in the fit's same-word term; no run probed it. The power_toggle row therefore
runs the seven-word flip pattern with clkb 1.8 ns behind clka, the worst offset of the sweep
below, over its whole period of 14 cycles after two that settle. Its reads are checked, and
power_toggle_reads counts the wrong bits.

On the circuits of commit 8a83da8, before the Y driver cut, the two-word pattern printed
1.4631 mW (4 cycles, split copy) and the seven-word flip pattern 1.5102 mW (14 cycles, 543 s of
user time, 4.2 GB). The split copy of the flip pattern on the cut circuits shows where the flips
cost: the writer's write drivers draw 0.040 mW more and the array rail 0.022 mW more than in the
two-word pattern, while the address decoders draw slightly less.

`make power-toggle-cases` runs the row's pattern with port B writing and at other clock offsets,
the two-word pattern, and the flip pattern of three words. On the circuits of commit e15b7ee
(48 um Y drivers), `signoff sim` at tt with the clocks in phase unless the case says otherwise:

| Case | power_mw | User time (s) | Peak memory (MB) |
|---|---|---|---|
| seven-word flip, the row at that commit | 1.4816 | 527 | 4108 |
| seven-word flip, split copy | 1.4826 | 551 | 4108 |
| seven-word flip, port B writing | 1.4777 | 501 | 4108 |
| seven-word flip, clkb 1.8 ns ahead | 1.4976 | 778 | 4108 |
| two-word pattern | 1.4304 | 397 | 4108 |
| three-word flip | 1.4673 | 435 | 4108 |

clkb 1.8 ns ahead gave 1.4976 mW, 2.4 uW under the limit, against 1.4816 mW in phase, so the
48 um cut left no margin for the offset. We cut the Y decoder further (Cuts, below) and swept the
offset on the circuits of commit f5182e6 (40 um Y drivers), `signoff sim` at tt, benches of
commit a9b0a68:

| Case | clkb against clka | power_mw | errors of 128 | User time (s) | Peak memory (MB) |
|---|---|---|---|---|---|
| seven-word flip | in phase | 1.4444 | 0 | 593 | 4108 |
| seven-word flip | 0.9 ns ahead | 1.4586 | 0 | 762 | 4108 |
| seven-word flip | 1.8 ns ahead | 1.4640 | 0 | 733 | 4108 |
| seven-word flip | 3.0 ns ahead | 1.4654 | 0 | 737 | 4108 |
| seven-word flip | 1.8 ns behind (the row since commit dbaaeae) | 1.4660 | 0 | 750 | 4108 |
| seven-word flip | 5.0 ns behind (the same as ahead) | 1.4605 | 0 | 811 | 4108 |
| seven-word flip, port B writing | in phase | 1.4438 | 0 | 600 | 4108 |

Every offset of 1.8 ns or more costs about 0.02 mW over the clocks in phase, and 1.8 ns behind
gives the most, 1.4660 mW, 2.3% under the limit. The bench cannot start a port more than about
3 ns ahead of the other, so 5.0 ns is run behind.

The run 3.0 ns ahead first printed 128 wrong bits. Its samples showed doutb0 changing at
14.30 ns, 2.30 ns after the clkb edge of the next read at 12.0 ns, and the bench checked the
read of the edge at 2.0 ns at 14.5 ns, 9.5 ns after the clka edge. Every read had given its
word; the checks were timed from clka instead of from the reader's own clock, which only offsets
of more than about 2.3 ns ahead expose. gen_bench.tcl now checks each read 0.5 ns before the
reader's next edge, tests/bench/test_gen_bench.tcl checks the times for clkb 3.0 ns ahead and
1.8 ns behind, and the same samples measured with the corrected plan give 0 wrong bits. The
plans of the other offsets moved their check times as well, and their runs were measured again
from their samples with the corrected plans, with the same figures.

## Split by block

scripts/gen_split.tcl writes a copy of the top level (build/spice/split, by `make power-split`)
in which every block class of each port draws from its own zero-volt source off vdd: the
decoders split into their line drivers and the rest, and port_ctrl into its clock, register,
buffer and output groups. It fails on any device on vdd that has no class, and the branch
powers add up to the total to the fourth digit. Each branch counts the energy drawn through its
own supply, so a line's energy sits with its driver. The bit-line row is the precharge, which
restores what the write drivers and the cells pulled down. A port_ctrl buffer's row holds the
charge of the gates it drives in the blocks.

The table groups the branches, in mW over the measured window, at tt, with the extracted arrays.
Before is the circuits of commit 8a83da8 with the two-word pattern (4 cycles, clocks in phase),
after those of commit f5182e6 with the row's pattern (seven-word flip, clkb 1.8 ns behind, 14
cycles), and random traffic is seed 47 over 40 cycles for both (split runs of `make
power-split`):

| Branch | Port A (writes), two-word, before | Port A, row pattern, after | Port B (reads), two-word, before | Port B, row pattern, after | Both ports, random, before | Both ports, random, after |
|---|---|---|---|---|---|---|
| Y lines | 0.186 | 0.179 | 0.184 | 0.181 | 0.364 | 0.343 |
| Y decoder and yen buffer | 0.067 | 0.041 | 0.067 | 0.042 | 0.126 | 0.079 |
| Row decoder, word lines and wlen buffer | 0.063 | 0.062 | 0.062 | 0.062 | 0.112 | 0.112 |
| Bit-line restore (precharge) and pch buffer | 0.154 | 0.153 | 0.150 | 0.148 | 0.300 | 0.302 |
| Write drivers and wen buffer | 0.110 | 0.150 | 0.000 | 0.000 | 0.120 | 0.120 |
| Sense amplifiers and sae buffer | 0.005 | 0.005 | 0.075 | 0.075 | 0.080 | 0.080 |
| Output latches and buffers | 0.000 | 0.000 | 0.050 | 0.052 | 0.033 | 0.033 |
| Clock: blocking gate, synchroniser, lockout, clock gate, go | 0.036 | 0.036 | 0.036 | 0.036 | 0.072 | 0.072 |
| Address, we and data registers | 0.070 | 0.072 | 0.041 | 0.042 | 0.080 | 0.081 |
| Delay chain, dummy row and its start buffer | 0.035 | 0.035 | 0.035 | 0.035 | 0.069 | 0.070 |
| Sequencer (in the port A columns) | 0.014 | 0.014 |  |  | 0.013 | 0.014 |
| Array rail (cells) and wells (in the port A columns) | 0.023 | 0.044 |  |  | 0.024 | 0.024 |
| Total, power_mw (in the port A columns) | 1.4631 | 1.4644 |  |  | 1.3923 | 1.3278 |

The branch powers of each run add up to its total within 0.001 mW. The split copy of the row's
pattern gives 1.4644 mW (704 s of user time, 4.1 GB) against 1.4660 mW for the row's own netlist
in the same pattern. Against the two-word pattern, the row's pattern costs 0.04 mW more in the
writer's write drivers and 0.02 mW more in the array rail, the eight cells that each write
flips.

The Y lines and their decoders took a third of the power before the cuts and just under a
third after them (0.44 mW of 1.46 in the row's pattern, 0.42 of 1.33 on random traffic). Each access charges a selected Y line
of 355 to 425 fF of wiring and 256 Y gates, and the decoder charges its driver's gate. This is
the line's own capacitance at full swing, with no measurable crowbar current. The read
bit-lines draw about as much as the write bit-lines. The cell current runs through the whole
word-line pulse, which lasts 0.93 ns at tt, and sae rises 0.29 ns after t2, so the low line
falls by 0.9 V by sae and by 1.2 V before the word line is down (probe of bblb0 in a toggle run
on the circuits of 4e55e6b). The high line of the pair follows by 0.25 V through the 10 fF
between them.

## Cuts

Each trial is a toggle-pattern run at tt on the split copy.

| Trial | Blocks | Power (mW) | Outcome |
|---|---|---|---|
| none (circuits of 4e55e6b) | | two-word 1.4987 (4 cycles), 1.5002 (10 cycles) | |
| Read word line ended by t2 & !wen through a third input of the a4/a3 predecode | row_decoder, periphery | two-word 1.5308 (10 cycles) | dropped |
| Precharge turned on only after the word line, through a slow-fall inverter pair on pch_n | periphery | two-word 1.5056 (4 cycles) | dropped |
| Dummy row start line without the wlen load | dummy_wordline | two-word 1.4515 (4 cycles) | kept |
| Y driver PMOS 40 um, and the reading port's data registers clocked only by writes (circuits of 8a83da8) | y_decoder, port_ctrl | two-word 1.4181 against 1.4631 (4 cycles) | registers dropped |
| Y driver PMOS 48 um (circuits of e15b7ee) | y_decoder | flip 1.4826 against 1.5102 (14 cycles) | kept, then cut further |
| Y driver PMOS 48 um, NMOS 16 um, NAND3 at 0.7 of its width (trial on e15b7ee) | y_decoder | flip, clkb 1.8 ns ahead, 1.4777 against 1.4976 | not taken |
| Y driver PMOS 40 um, NMOS 16 um, NAND3 at 0.6 of its width (circuits of f5182e6) | y_decoder | flip, clkb 1.8 ns ahead, 1.4640 against 1.4976; in phase 1.4444 against 1.4816 | kept |

- Read word line ended by t2. The word line fell 0.12 ns earlier (2.27 ns after the clock
  edge against 2.39 ns), and port B's bit-lines drew 0.017 mW less. The four predecode lines and
  the cut gate toggle on every access of both ports, because cut_n also falls when wen falls at
  the end of a write, which added 0.021 mW to each port's row decoder. The extra gate on t2 also
  moved sae 31 ps later.
- Precharge after the word line. Most of the restore current flows while the word line is
  still falling, so we delayed the precharge turn-on. The bit-line then fell further (0.31 V
  against 0.58 V) and needed the same charge to restore, because the energy of a read is set by
  the cell current over the word-line pulse, not by when the precharge returns. The release at
  t1 also came 0.1 ns later.
- Dummy row start line. Its 15 row-gate inputs and 50 um of wire copied the load of wlen so
  that the dummy buffer had the delay of the real one. The sense timing keeps its margin
  without them, so the start line now carries only the dummy row gate and 10 um of wire. The
  dummy start buffer draws 0.016 mW less on each port, and t2 and sae come 0.11 ns earlier at
  tt, which shortens the read word-line pulse and takes 0.014 mW off port B's bit-lines.
- Data registers clocked only by writes. A second clock gate (and2 of take and we into a
  dlclkp_1) fed the eight data registers. The reading port's registers drew 0.013 mW less, but
  the writing port's clock group drew 0.008 mW more for the new gate, which toggles on every
  access, so the pair saved 0.006 mW on traffic where one port always writes. Dropped.
- Y driver. The driver gate is charged on every access, and the lead of the Y line on the
  word line was well above the rule's 0.1 ns. 48 um took 0.012 mW off each port's decoder and
  0.011 mW off each Y line, and kept 0.171 ns of lead at ff, -40 C. The offset case then showed
  that this left no margin, so the PMOS went to 40 um, the NMOS to 16 um and the NAND3 that
  drives their gates to 0.6 of its width, which also lightens yen. The lead at ff, -40 C is now
  0.132 ns, and the idle line reaches 105 mV at ff against the 162 mV we hold it to (note on
  Y-line load). The variant at 48 um with the same NMOS and a NAND3 at 0.7 kept 0.170 ns of
  lead but left 1.5% of power margin, and we took the one with 2.3%.

## Runs after the cuts

The clean-clone CI run of commit 5df718a, whose circuits are those of f5182e6, ran every row
after both cuts, at the corners of each row, and every built row passed: power 1.3269 mW,
power_toggle 1.4660 mW, read_cq 3.733 and 3.669 ns, write_time 3.135 and 3.220 ns, sense_split
372 mV at its worst (fs), y_line_margin 0.206 ns at its worst (ff) and y_line_margin_ff_cold
0.132 ns (README, Results). Outside CI, the Y decoder's unit deck ran at every corner and at
-40 C (note on Y-line load), collision at fs and disturb at sf ran on the 48 um driver (0 wrong
bits each), and `make crossings CROSSING_BENCHES=access` ran on the circuits of e15b7ee
(doc/crossings.md). The access crossings, the 60-cycle random run and the two-word and
three-word patterns were not run again on the final Y decoder, and the mismatch samples of the
Y decoder's unit deck were not run again after either cut.

## What the split of f5182e6 left

The row's pattern printed 1.4660 mW (clkb 1.8 ns behind, circuits of f5182e6) against the limit of 1.5 mW and the 1.2 mW that we
then aimed at. The Y lines and their decoders (0.44 mW), the full-swing write bit-lines and
the output loads stay whatever the other blocks do, so 1.2 mW would need a third of every other
block. The cuts that the split points to lie outside the blocks changed here:

- Y-line wiring. 130 to 148 fF of each Y line couples to the other Y line of its port and 87 fF
  to the other port's line, on neighbouring tracks of the pair tile. Spacing them apart would
  lower the switched capacitance of every access, but it widens the tile and changes every
  array run.
- Y lines held between accesses. The Y decoder drops the selected line at the end of every
  access and raises it again on the next, also for the same word. Holding it until the word
  changes, with retain forcing both lines low, would save about half the Y line and decoder
  power on random traffic and nothing on the row's pattern, whose Y lines switch on every
  access. It changes the retention state and the Y decoder's pins.
- Read word line ended at sae inside port_ctrl. A nor3b of t3, the latch enable's gate and t1
  in place of the wlen and2b, with the dummy start gate matched to it, would end the read
  word line at sae. sae already comes 0.29 ns after t2, later than the predecode trial above,
  so it would save less than that trial's 0.017 mW on the reading port's bit-lines.

## The read word line at t2, and the split after it

The row's pattern left 2.3% to the limit, and the drawn periphery will add wiring to every line
that the schematics estimate, so we aimed the costliest pattern at 1.35 mW. A read's word line
now ends at t2 through an a211oi in place of the and2b (note on the read path), and the
development chain is one stage from the far-end detector to t2, so the line is down just after
sae. The write's line still ends at t3, whose two stages went to 0.38 um length to keep it where
it was at ss. `signoff sim` at tt, circuits of commit d33fef9, the row's pattern, 14 cycles:

| Run | power_mw | errors of 128 | User time (s) | Peak memory (MB) |
|---|---|---|---|---|
| power_toggle | 1.4118 | 0 | 671 | 4108 |
| power_toggle_split (`make power-split`) | 1.4110 | 0 | 644 | 4107 |

The split of that run, in mW, against the row's pattern on the circuits of f5182e6 (Split by
block, above):

| Branch | Port A (writes), f5182e6 | Port A, d33fef9 | Port B (reads), f5182e6 | Port B, d33fef9 |
|---|---|---|---|---|
| Y lines | 0.179 | 0.179 | 0.181 | 0.182 |
| Y decoder and yen buffer | 0.041 | 0.041 | 0.042 | 0.042 |
| Row decoder, word lines and wlen buffer | 0.062 | 0.063 | 0.062 | 0.063 |
| Bit-line restore (precharge) and pch buffer | 0.153 | 0.146 | 0.148 | 0.109 |
| Write drivers and wen buffer | 0.150 | 0.145 | 0.000 | 0.000 |
| Sense amplifiers and sae buffer | 0.005 | 0.005 | 0.075 | 0.076 |
| Output latches and buffers | 0.000 | 0.000 | 0.052 | 0.051 |
| Clock: blocking gate, synchroniser, lockout, clock gate, go | 0.036 | 0.036 | 0.036 | 0.036 |
| Address, we and data registers | 0.072 | 0.070 | 0.042 | 0.042 |
| Delay chain, dummy row and its start buffer | 0.035 | 0.033 | 0.035 | 0.033 |
| Sequencer, array rail and wells (in the port A columns) | 0.058 | 0.058 | | |
| Total | 1.4644 | 1.4110 | | |

The reading port's bit-line restore fell by 0.039 mW and the rest of the cut is spread over the
writer's restore and the chain. The Y lines and their decoders are now 0.44 of 1.41 mW, and
they switch on every access of a pattern that alternates words, whatever the read path does.

We then tried one more cut on a copy of these circuits: the dummy row started from t1 by its
buffer alone, two gates ahead of wlen, with the t3 stages at 0.5 um length to hold the write's
word line, and the Y driver PMOS at 32 um, since the wlen path's new gates had raised the Y
lead at ff, -40 C from 0.132 to 0.177 ns (unit_y_decoder at ff, circuits of d33fef9). The
row's pattern gave 1.4062 mW, 0.4% less, with the split at fs down from 310 to 228 mV, read_cq
3.771 and 3.640 ns, and write_time at ss up from 3.221 to 3.340 ns. We did not keep it,
because it spent a tenth of the write-time margin for 0.006 mW.

## Patterns searched after the word-line change

The search went beyond offsets and flip lengths to which words each port takes, what the
reader's din does, and what both ports do. Each case is the row's seven-word flip pattern with
clkb 1.8 ns behind clka unless the case says otherwise, run with `make power-toggle-cases`
(two full-array runs at once, options of scripts/gen_bench.tcl in the second column) by
`signoff sim` at tt on the circuits of commit d33fef9, with every read and, where both ports
write, every cell checked:

| Case | Options | power_mw | wrong bits | User time (s) | Peak memory (MB) |
|---|---|---|---|---|---|
| the row's pattern | | 1.4118 | 0 of 128 | 641 | 4107 |
| A on odd words, B on even (ay1 and by0 every cycle) | -pairing a_odd | 1.4083 | 0 of 128 | 615 | 4107 |
| A on even words, B on odd | -pairing a_even | 1.3523 | 0 of 128 | 616 | 4107 |
| B follows A onto the same word of its pair | -pairing same | 1.4003 | 0 of 128 | 638 | 4107 |
| B on the other word of A's pair | -pairing opposite | 1.4063 | 0 of 128 | 656 | 4107 |
| B reads the word that A writes in that cycle | -pairing shared | 1.4020 | 0 of 128 | 672 | 4107 |
| port B writing | -writer b | 1.4153 | 0 of 128 | 663 | 4107 |
| reads that hold dout | -reads hold | 1.3753 | 0 of 128 | 630 | 4107 |
| the reader's din toggling in every bit | -reader_din 1 | 1.4526 | 0 of 128 | 683 | 4107 |
| both ports reading | -traffic read_read -flip 0 | 1.3000 | 0 of 256 | 695 | 4107 |

The reader's din was the costliest term found. The reading port's data registers were clocked
on every access, so a din that toggles in every bit reached the eight write drivers' inputs
although no write used it. The data registers are now clocked only by a write, through their
own clock gate (and4 of en, the port's copy of ready, the lockout and we, into a dlclkp_1), and
the same two cases on the circuits of commit a325157 gave:

| Case | power_mw, d33fef9 | power_mw, a325157 | User time (s) |
|---|---|---|---|
| the row's pattern | 1.4118 | 1.4107 | 667 |
| the reader's din toggling in every bit | 1.4526 | 1.4180 | 668 |

The gate's own clock input toggles on every clk edge, so the row's pattern gains only 0.001 mW.
access at ss gave read_cq 3.796 and 3.691 ns (against 3.770 and 3.713 ns) and write_time 3.159
and 3.193 ns at -40 and 125 C (against 3.115 and 3.221 ns), because clkr now drives two clock
gates. The power_toggle row runs the row's pattern with the reader's din toggling, the costliest
found with one port writing and one reading, which is the specification's power condition.

Both ports writing is outside that condition, and it costs more than the limit. Each port
writes its seven words in turn, with the addresses kept apart so that no word is shared
(-traffic write_write), on the same circuits:

| Case | clkb against clka | power_mw | wrong bits | User time (s) |
|---|---|---|---|---|
| A on odd words, B on even | 1.8 ns behind | 1.5252 | 0 of 256 | 620 |
| the same | 1.6 ns behind | 1.5269 | 0 of 256 | 695 |
| the same | 1.2 ns behind | 1.4854 | 0 of 256 | 666 |
| the same | 2.0 ns behind | 1.4989 | 0 of 256 | 645 |
| the same | 2.4 ns behind | 1.4987 | 0 of 256 | 648 |
| the same | 5.0 ns behind | 1.5023 | 0 of 256 | 659 |
| the same | in phase | 1.4355 | 0 of 256 | 450 |
| the same | 0.9 ns ahead | 1.4971 | 0 of 256 | 624 |
| the same | 1.8 ns ahead | 1.5222 | 0 of 256 | 657 |
| the same | 3.0 ns ahead | 1.4994 | 0 of 256 | 646 |
| the same, port B taking the first port's words | 1.8 ns behind | 1.5210 | 0 of 256 | 621 |
| both moving between the words of their pairs | 1.8 ns behind | 1.5147 | 0 of 256 | 636 |

Peak memory was 4152 to 4156 MB. The datasheet gives the figure of both ports writing as a
condition beyond the specification's. The data-register gate does not change it, because both
ports write.

The peak at 1.6 ns behind was probed on the Y lines: ay1 falls at 87.69 ns while by0 rises at
87.62 ns, so the 87 fF between them swings by twice the supply, about 0.028 mW over separate
edges. The split copy of that case (make power-split, 1.5271 mW, 595 s, 4158 MB) puts 0.400 mW
in the Y lines, 0.072 in the Y decoders, 0.303 in the bit-line restore and 0.286 in the write
drivers. Random traffic on the same circuits splits at 1.2827 mW over 16 cycles (519 s, 4108
MB), and only the bit-line restore moved against f5182e6 (0.255 against 0.302 mW), from the
read word line ending at t2.

## With the kit cells' extracted layouts

The runs above simulated the kit cells of port_ctrl and the sequencer from the kit's SPICE
library, which has no junction areas and none of the cells' wiring. With each kit cell taken
from Magic's extraction of its layout (note on kit-cell parasitics), the split copies of both
patterns on the circuits of commit 2527608 (`make power-split`, 1796 s of user time for both,
4.1 GB each) give, in mW, against the plain runs named:

| Branch | Row's pattern without the reader's din, plain (d33fef9) | The same, extracted | Random, plain (f5182e6, 40 cycles) | Random, extracted (16 cycles) |
|---|---|---|---|---|
| Y lines | 0.361 | 0.360 | 0.343 | 0.346 |
| Y decoder and yen buffer | 0.083 | 0.085 | 0.079 | 0.081 |
| Row decoder, word lines and wlen buffer | 0.126 | 0.132 | 0.112 | 0.116 |
| Bit-line restore (precharge) and pch buffer | 0.255 | 0.268 | 0.302 | 0.262 |
| Write drivers and wen buffer | 0.145 | 0.154 | 0.120 | 0.123 |
| Sense amplifiers and sae buffer | 0.081 | 0.088 | 0.080 | 0.088 |
| Output latches and buffers | 0.051 | 0.064 | 0.033 | 0.041 |
| Clock: blocking gate, synchroniser, lockout, clock gates, go | 0.072 | 0.127 | 0.072 | 0.126 |
| Address, we and data registers | 0.112 | 0.174 | 0.081 | 0.134 |
| Delay chain, dummy row and its start buffer | 0.066 | 0.074 | 0.070 | 0.074 |
| Sequencer, array rail and wells | 0.058 | 0.074 | 0.038 | 0.056 |
| Total | 1.4110 | 1.6006 | 1.3278 | 1.4484 |

Both ports' columns are summed. The cells' own wiring and junctions add most where kit cells
switch on every access: the port clock groups (+0.055 mW), the registers (+0.062 mW on the
pattern, +0.053 mW on random traffic) and the sequencer (+0.016 mW). The blocks that we drew by
hand move by a few percent, through the slower edges of the kit buffers that drive them. The
row, whose pattern also toggles the reader's din, gives 1.6125 mW on its own netlist (`signoff
sim` on 3f5ff1f, 0 of 392 wrong), over the 1.5 mW limit, and the random row 1.4484 mW on the
split copy. Over the 10 ns cycle, port A's branches of the pattern's split draw 8.26 pJ a write
and port B's 7.01 pJ a read.

## Open

The costliest pattern found with one writer and one reader is 1.6125 mW with the kit cells
extracted (1.418 mW on the kit's plain netlists, circuits of a325157), over the row's 1.5 mW and
far from the 1.35 mW aimed at, so power_toggle and power_margin are in signoff/pending. Every cut
and trial above ran on the plain netlists: the Y driver (twice), the dummy row's start line, the
read word line ended at t2 and the data registers clocked only by writes were kept, and the read
word line through the predecode, the precharge after the word line, the data registers behind a
gate of take and we on the circuits of 8a83da8, and the dummy lead with a 32 um Y driver were
dropped. What every access still pays is the Y lines (0.36 mW), the port clock groups and
registers (0.30 mW on the extracted view), the full-swing write bit-lines and the write drivers.
The Y lines' 130 to 148 fF to the other line of their port and 87 fF to the other port's line
sit on neighbouring tracks of the pair tile, and the clock groups are kit cells, so the next
cuts are in the array's drawing and in the choice of kit cells. Both ports writing, outside the
specification's power condition, costs up to 1.527 mW on the plain netlists and was not run on
the extracted view.
