# Write driver coupled the high bit-line down

The cross-coupled device first sat above the enable device. When wen rose, its channel
charged from the bit-line that had to stay high, and the gate coupling pulled that line
down by 70 to 100 mV in the unit bench.

We moved the cross device to the bottom of each stack, so its channel stays at vss and the
high line sees no coupling through it.
