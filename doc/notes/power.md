# Power on random traffic and on the toggle-worst pattern

The specification's power limit is 1.5 mW at tt with both ports at 100 MHz, one writing and one
reading random data. Port A writes and port B reads in every power bench, on the full macro
with the extracted arrays and every other block from its schematic. The data are preset by the
operating point with the sequencer in ACTIVE, and the power is the mean of v(vdd) times the
supply current from one clock edge to the edge after the last measured cycle. The input
drivers and output loads sit on their own supply, so the figure is the macro's alone.

The first power row measured ten cycles of one seeded draw and printed 1.416 mW, and later
1.426 mW once the output latches took the sense outputs only while sae is high. A legal pattern
with every address, din and dout bit toggling printed 1.500 mW, at the limit.

## Random traffic and its cycle count

Each cycle draws a write address, write data and a read address that differs from the write
address. We ran 60 cycles of the row's own seed (47) with the power of each cycle printed
(power_random_split at tt, 60 cycles, circuits of commit 4e55e6b, extracted arrays). One cycle's
power has a mean of 1.4253 mW and a standard deviation of 0.0388 mW (2.7%), so the mean of N
cycles has a standard error of 2.7% divided by the square root of N.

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

The row now measures 40 cycles after one that settles. The mean of 40 lies within 0.85% of
the mean of the traffic at two sigma, and two seeds differ by 0.6% (one sigma). 30 cycles would
give 1.0% at two sigma. The run of the row takes 1337 s of user time and peaks at 4.15 GB
(power at tt, work tree after the dummy start-line change), against 405 s for ten cycles.

`make power-seeds` runs the 60 cycles of seed 47 with each cycle printed, and the row's 40
cycles with seed 59. Both runs were made on the work tree after the cut below:

| Run | Seed | Cycles | power_mw | User time (s) | Peak memory (MB) |
|---|---|---|---|---|---|
| power (the row) | 47 | 40 | 1.3838 | 1337 | 4056 |
| power_random_seed | 59 | 40 | SEED59 | SEED59_CPU | SEED59_MEM |
| power_random_long | 47 | 60 | LONG60 | LONG60_CPU | LONG60_MEM |

SEED_AGREEMENT

## Toggle-worst pattern

The power_toggle row runs a pattern in which every term of the fit above that a port can
switch does switch on every cycle:

- Port A writes words 0 and 31 in turn, so all five address bits toggle, and writes 0x55 and
  0xaa, so all eight din bits toggle.
- Port B reads words 2 and 29 in turn, which hold 0xa5 and 0x5a, so all five address bits and
  all eight dout bits toggle.
- Both ports move to the other word of their pairs on every access, so each port's Y lines
  switch on every access, and both ports are always on the same word (0 and 2, then 31 and 29),
  which charges the ay1 to by0 coupling on every cycle. With the ports on opposite words the
  pattern printed 1.4906 mW on the design before the output latch change, against 1.5002 mW here
  (power_toggle_split, 10 cycles, circuits of 4e55e6b).
- The reads go to rows 1 and 14 and the writes to rows 0 and 15, so no access collides.

The pattern repeats every two cycles. Two cycles settle and four are measured, and the mean of
four agrees with the mean of ten within 0.15% (1.4987 mW and 1.5002 mW, per-cycle figures of the
same 10-cycle run). The run takes 365 s of user time and peaks at 4.15 GB (power_toggle at tt,
after the cut). Its reads are checked, and power_toggle_reads counts the wrong bits.

Because the address toggles in every bit, each word is always written with the data it holds
after the first period, so no cell flips. A pattern whose writes flip every cell (words 0, 31
and 6 in turn, din still toggling) trades 15 address-bit toggles in three cycles for 10, and
the same word on both ports in every cycle for half of them. `make power-toggle-cases` runs it
together with the pattern with port B writing and the pattern with clkb 1.8 ns ahead of clka.
All three are recorded runs outside CI, on the work tree after the cut:

| Case | power_mw | User time (s) | Peak memory (MB) |
|---|---|---|---|
| power_toggle (the row, A writes, clocks in phase) | 1.4521 | 365 | 4056 |
| power_toggle_writer_b (B writes) | WRITERB | WRITERB_CPU | WRITERB_MEM |
| power_toggle_lead (clkb 1.8 ns ahead) | LEAD | LEAD_CPU | LEAD_MEM |
| power_toggle_flip (every write flips its cells) | FLIP | FLIP_CPU | FLIP_MEM |

TOGGLE_CASES

## Split by block

scripts/gen_split.tcl writes a copy of the top level (build/spice/split, by `make power-split`)
in which every block class of each port draws from its own zero-volt source off vdd: the
decoders split into their line drivers and the rest, and port_ctrl into its clock, register,
buffer and output groups. It fails on any device on vdd that has no class, and the branch
powers add up to the total to the fourth digit. The figures are the mean power of each branch
over the measured window, in mW, with the circuits of 4e55e6b (before) and the work tree after
the cut (after), both on the extracted arrays:

SPLIT_TABLE

Each branch counts the energy drawn through its own supply, so a line's energy sits with its
driver. The bit-line row is the precharge, which restores what the write drivers and the cells
pulled down. A port_ctrl buffer's row holds the charge of the gates it drives in the blocks.

The Y lines and their decoders take a third of the toggle pattern's power. Each access charges
a selected Y line of 355 to 425 fF of wiring and 256 Y gates (0.19 mW per port at 100 MHz), and
the decoder charges the 102 um of gate of its driver. This is the line's own capacitance at full
swing, with no measurable crowbar current. The read bit-lines draw more than the write
bit-lines. The cell current runs through the whole word-line pulse, which lasts 0.93 ns at tt,
and sae rises 0.29 ns after t2, so the low line falls by 0.9 V by sae and by 1.2 V before the
word line is down (probe of bblb0 in the toggle run). The high line of the pair follows by
0.25 V through the 10 fF between them.

## Cuts tried

The energy that the reads spend after sae, and the dummy row's start buffer, were the only
parts that our blocks could cut without a slower access. Each trial is a toggle run at tt on
the split copy.

| Trial | Blocks | Toggle power (mW) | Outcome |
|---|---|---|---|
| none (circuits of 4e55e6b) | | 1.4987 (4 cycles), 1.5002 (10 cycles) | |
| Read word line ended by t2 & !wen through a third input of the a4/a3 predecode | row_decoder, periphery | 1.5308 (10 cycles) | dropped |
| Precharge turned on only after the word line, through a slow-fall inverter pair on pch_n | periphery | 1.5056 (4 cycles) | dropped |
| Dummy row start line without the wlen load | dummy_wordline | 1.4515 (4 cycles) | kept |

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

## Runs after the cut

Every bench that the earlier sense and word-line end can move was run again at its worst
corners on the work tree with the cut (extracted arrays, other blocks schematic), one thread
each:

RERUN_TABLE

NOT_RERUN

## Open

The toggle-worst pattern prints 1.452 mW against the limit of 1.5 mW and the 1.2 mW that we
aimed at. Without a change to the Y lines, the Y lines and their decoders (0.49 mW), the
full-swing write bit-lines (0.15 mW) and the output loads (0.05 mW) stay, so 1.2 mW would need
a third of every other block. The cuts that the split points to lie outside the blocks changed
here:

- Y lines held between accesses. The Y decoder drops the selected line at the end of every
  access and raises it again on the next, also for the same word. Holding it until the word
  changes, with retain forcing both lines low, would save about half the Y line and decoder
  power on random traffic (about 0.24 mW from the split of the random run) and nothing on the
  toggle pattern. It changes the retention state and the Y decoder's pins, so it needs the
  review that an architecture change gets, and the Y decoder's unit deck.
- Read word line ended at sae inside port_ctrl. wlen as t1 AND NOT t3 AND NOT (t2 AND NOT weq)
  saves the two stages that the predecode route cost, for about 0.02 to 0.03 mW on the reading
  port. It adds a gate input on t2.
- Data registers clocked only for writes. The reading port clocks its eight din registers on
  every access. port_ctrl's register branch of the reading port draws 0.04 mW, of which these
  take about half.
- Y-line wiring. 130 to 148 fF of each Y line couples to the other Y line of its port and 87 fF
  to the other port's line. Wider spacing in the pair tile would lower the switched capacitance.
