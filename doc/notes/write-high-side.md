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

## First fix: a hold device on each line

Each line was first given a PMOS to vdd gated by its partner (1.26 um), which pulls the high
line back once its partner falls below vdd - |Vtp|. In the write driver's unit deck, with the
column writing 1 given the extracted loads (10 fF to its partner, 10 fF from the true line of a
column writing 0), the coupled write took 0.33 ns at ss against 0.51 ns before, and same_row at
tt on the extracted array_crit gave 0 errors of 94. At ss, 1.62 V, -40 C it did not hold:
same_row still gave 8 errors of 94 in bits 1 and 6, and access lost the write of 0x5a in bit 1.

A probe of that write in access at ss, -40 C (word line up at 7.3 ns):

| ns | abl1 | ablb1 | ta | q | cross_blb |
|---|---|---|---|---|---|
| 7.25 | 1.64 | 1.61 | 0.00 | 0.00 | 0.02 |
| 7.50 | 0.87 | 0.36 | 0.24 | 0.06 | 0.32 |
| 8.00 | 0.74 | 0.37 | 0.27 | 0.10 | 0.37 |
| 8.25 | 0.65 | 0.42 | 0.25 | 0.08 | 0.42 |

The cell's stored 0 pulls abl1 through its Y and X devices with its read current, and a hold
device that only turns on late, with |Vtp| high at -40 C, cannot lift abl1 above about 0.7 V
against it. At that gate voltage the cross device under ablb1's stack is nearly off, so
ablb1 stays near 0.4 V and the cell never flips.

## Fix

The write driver now drives the line left high. A NAND of wen and the data (or its complement)
turns on a 2 um PMOS on that line for the whole write, several times the cell's read current
at ss, -40 C, and the hold devices are gone. Both pull-ups are off whenever wen is low, with
their drains at vdd, so they add no leakage in retention.

The write driver's unit deck (benches/unit_write_driver.sp) keeps the coupled column as a
case. Plain ngspice runs of the deck gave:

| Corner | Coupled column, write time: floating / hold / driven | High-line dip: floating / hold / driven | Plain column, write time: floating / driven |
|---|---|---|---|
| ss, 1.62 V, -40 C | 0.51 / 0.33 / 0.32 ns | 824 / 675 / 460 mV | 0.31 / 0.35 ns |
| fs, 1.62 V, -40 C | 0.58 / 0.25 / 0.23 ns | 822 / 574 / 303 mV | 0.23 / 0.26 ns |
| tt | - / 0.15 / 0.15 ns | - / 668 / 401 mV | - / 0.18 ns |

The driven line still dips at the first coupled edge, before the NAND turns its pull-up on,
and the pull-up's drain adds about 40 ps to a plain write.

access at ss on the extracted array_crit then wrote and read every word right, with a write
time of 3.13 ns at -40 C and 3.22 ns at 125 C and a read clock-to-Q of 3.96 and 3.81 ns
(`signoff sim`, before the Y decoder was sized for the drawn Y lines; the CI figures are in the README), against 2.72, 2.81, 3.94 and 3.77 ns on the schematic array with estimated
loads.

The adjacency of the true lines of neighbouring pairs also couples reads, which the sense rows
of the schematic column do not see. The drawn-array rows of tiadp10.toml cover it.
