# Writes of 1 lost beside a column writing 0 on the drawn array

The first run of same_row at tt on Magic's extraction of array_crit (`signoff sim`, before the
fix) gave 8 errors of 94. Word 30 kept 0 in bits 1 and 6 after A wrote 0xc3 over 0x00, and
every later read of it returned 0x81 on both ports. The same bench passes on the schematic
array with its estimated wire loads.

## What the probe showed

We copied the signoff deck, saved port A's bit-lines of bits 0 to 2, and read them at the
write of 0xc3 (word line up at 16.4 ns, tt).

| ns | abl0 | ablb0 | abl1 | ablb1 | abl2 | ablb2 |
|---|---|---|---|---|---|---|
| 16.3 | 1.84 | 1.84 | 1.85 | 1.85 | 1.85 | 1.85 |
| 16.5 | 1.55 | 0.91 | 1.30 | 0.90 | 0.62 | 1.63 |
| 16.7 | 1.11 | 0.08 | 0.78 | 0.31 | 0.00 | 1.51 |
| 17.0 | 1.00 | 0.00 | 0.46 | 0.43 | -0.01 | 1.51 |

Bit 0 writes 1 and bit 2 writes 0 as planned. In bit 1 the line that should stay high (abl1)
falls with the other two, and the line being written (ablb1) stops near 0.4 V, so the cell sees
no difference and keeps its 0.

The extraction explains it. Odd pairs are mirrored, so abl1 runs beside abl2 with no shield.
abl1 carries 10.0 fF to ablb1 and 9.8 fF to abl2 against only 3.0 fF to vss, where the
schematic estimate had 2.4 fF of partner coupling and nothing to the next pair. The write
driver leaves the high line floating, and the stack that pulls ablb1 down goes through a cross
device gated by abl1. Two falling neighbours pull abl1 to about 0.45 V, and that turns the
cross device off before ablb1 is down. Bits 1 and 6 are the columns whose true line faces the
next pair's true line, and in 0xc3 over 0x00 their neighbours (bits 2 and 5) write 0.

## Fix

Each line now has a PMOS to vdd gated by its partner in the write driver (xhold_bl,
xhold_blb, 1.26 um). The line left high is pulled back once its partner falls below
vdd - |Vtp|, so the cross device stays on. The hold devices are off whenever both lines are
high, which covers precharge, idle and retention.

The write driver's unit deck (benches/unit_write_driver.sp) keeps the case as a column writing
1 with the extracted loads, 10 fF to its partner and 10 fF from the true line of a column
writing 0. Plain ngspice runs of the deck gave:

| Corner | Write time, coupled column, before | after | High-line dip, coupled, before | after | Write time, plain column, after |
|---|---|---|---|---|---|
| ss, 1.62 V, -40 C | 0.51 ns | 0.33 ns | 824 mV | 675 mV | 0.31 ns |
| fs, 1.62 V, -40 C | 0.58 ns | 0.25 ns | 822 mV | 574 mV | 0.24 ns |
| tt | | 0.15 ns | | 668 mV | 0.17 ns |

The dip is the first coupled edge, before the hold device turns on. A column without neighbour
coupling now dips by 37 to 51 mV, from the hold device's gate-drain capacitance.

same_row at tt on the extracted array_crit then gave 0 errors of 94 (`signoff sim`, 323 s).

The adjacency of the true lines of neighbouring pairs also couples reads, which the sense rows
of the schematic column do not see. The drawn-array rows of tiadp10.toml cover it.
