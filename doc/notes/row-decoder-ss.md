# Row decoder at ss

The row decoder predecodes a2 a1 and a4 a3 into two groups of four lines, each a NAND2
followed by an inverter, and gates one predecode line of each group with wlen in a NAND3
per row, which drives the word line through an inverter. A word line can only rise while
wlen is high, so the address must have settled, on both edges of the predecode lines,
before wlen rises.

## Unit deck

benches/unit_row_decoder.sp drives a1 to a4 through kit buf_1 cells (as from the address
registers) and wlen through a buf_4 with 10 fF of wire (as in port_ctrl). Each word line
carries 16 X-device gates on precharged bit-lines and 8.8 fF of wire. The rows are visited
as 0 15 1 14 2 13 3 12 4 11 5 10 6 9 7 8, one every 5 ns, so every address bit flips and
each row is left by its complement. The address changes 1.0 ns before the wlen source
rises, and wlen stays high for 1.4 ns.

The deck prints:

| Figure | Meaning |
|---|---|
| errors | selected lines under 90% of vdd plus other lines over 10% of vdd |
| unselected_max_v | highest level of any line that is not addressed |
| decode_ns | wlen driver input at 50% to the selected word line at 50%, worst access |
| rise_ns | word-line rise from 10 to 90%, worst access |
| margin_ns | wlen at the decoder at 50% minus the last predecode edge (falling line at 10%, rising line at 90%), worst access |

## What we saw

With the first-cut sizes the deck passes at every corner, ss at -40 C included (0 errors,
0.5 mV on unselected lines, margin 0.53 ns). The deck of the earlier run is not in the
project, so we could not compare its timing, and we moved wlen closer to the address change
in a copy of the deck instead (ss, -40 C, schematic, first-cut sizes):

| Address change to wlen source edge | Errors | Highest unselected line |
|---|---|---|
| 1.0 ns | 0 | 0.5 mV |
| 0.3 ns | 0 | 4.8 mV |
| 0.1 ns | 2 | 1.65 V |

At 0.1 ns, row 3 following row 13 fired word line 1 to 1.65 V. The probed nodes show why.
Row 13 uses pre12_1 (a1 and not a2) and row 3 uses pre12_3. The selected lines pre12_3 and
pre34_0 were up by 31.46 ns, but pre12_1 was still at 1.08 V at 31.61 ns, when wlen had
reached 1.57 V, and fell to 0.05 V only at 31.76 ns. The deselected predecode line falls
last, because its edge passes the address complement inverter and then the minimum 0.42 um
NAND2 pull-up, which has to lift the gate of the predecode inverter. In the deck at 1.0 ns
it reaches 10% of vdd 0.73 ns after the address change, while the selected line reaches 90%
at 0.63 ns. A settling time that counts only the selected line misses the last 0.1 ns. The
1.66 V of the earlier run is the full level of a wrongly selected line with its overshoot,
which matches this race and no static fault.

In the macro the address leads wlen by more. A copy of one port's periphery (port_ctrl,
delay chain, both decoders, columns) at ss and -40 C puts the address register outputs at
0.80 to 0.89 ns after clka, the last predecode edge at 1.39 ns and wlen at 2.02 ns, which
leaves 0.63 ns. That copy is a scratch run and is not kept.

## Cause and fix

The failure is a race between wlen and the deselected predecode line, which appears only
when wlen rises within about 0.2 ns of the address change at the decoder inputs. The
decoder itself has no static fault, and the macro's own timing keeps about 1.1 ns between
the two.

- The unit deck drives the decoder with about the macro's spacing of address and wlen, and prints
  the margin on both predecode edges, so a change of the wlen timing shows up in the row
  decoder's own run. A read path timed by a dummy word line must keep margin_ns positive.
- The NAND2 pull-ups are 1.26 um high-Vt devices instead of 0.42 um standard ones. With the
  wider NAND3 inputs and high-Vt predecode inverters of the retention work, the deselected
  line still falls at 0.73 ns, and the selected line now rises at 0.71 ns, so the two edges
  are balanced but the margin has not grown.

Results of the deck with the present sizes, schematic:

| Corner | errors | unselected_max_v (mV) | decode_ns | rise_ns | margin_ns |
|---|---|---|---|---|---|
| tt | 0 | 1.4 | 0.281 | 0.092 | 0.684 |
| ss, -40 C | 0 | 0.7 | 0.438 | 0.108 | 0.531 |
| ss, 125 C | 0 | 1.3 | 0.394 | 0.108 | 0.514 |
| ff | 0 | 1.9 | 0.241 | 0.103 | 0.725 |
| sf | 0 | 0.9 | 0.336 | 0.110 | 0.623 |
| fs | 0 | 1.4 | 0.324 | 0.090 | 0.625 |

With the first-cut sizes the same deck gave 0.429 ns, 0.109 ns and 0.533 ns at ss and -40 C.
