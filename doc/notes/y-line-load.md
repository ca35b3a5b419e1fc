# Y lines heavier than the Y driver's sizing

The extraction of the drawn array (Layout, Wiring against the estimate) gives 355 to 425 fF of
wiring on each Y line, against the 200 fF for which the Y decoder's drivers are sized. The tile
came out 6.3 um tall instead of the 4.6 um of the estimate, and each Y line also runs through the
ring rows and down to its met3 bus.

A run of the Y decoder's unit deck (benches/unit_y_decoder.sp) at ss, 1.62 V, -40 C in plain
ngspice, with the two line loads changed from 200 fF to 500 fF, gave:

| Load per Y line | yen to Y line at 50% | Y line 10-90% rise | other line's peak |
|---|---|---|---|
| 200 fF | 0.49 ns | 0.33 ns | 0.2 mV |
| 500 fF | 0.72 ns | 0.76 ns | 0.1 mV |

t1 follows go by about 1.0 ns at ss, so with the drawn load the Y line reaches 90% about
0.1 to 0.2 ns after t1 instead of before it. The word line of the farthest row rises up to
0.75 ns after t1, so the cell is still connected before its X devices open, but the read path's
rule that Y settles before t1 no longer holds. Break-before-make still holds (the other line
stays below 1 mV).

The fix is a Y driver sized for the extracted load, checked with the macro on the extracted
arrays. Both wait for the benches to move to the extracted netlists, and the item stays open.
