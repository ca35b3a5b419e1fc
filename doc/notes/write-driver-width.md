# Write driver too slow at ss, 125 C

With 3 um pull-downs the driver took the 30 fF bit-line to 10% of the rail later than the
write budget allows at ss and 125 C, where mobility is lowest.

We widened the three devices of each stack to 4 um. The unit bench gives 0.23 ns at ss,
-40 C and 0.24 ns at 125 C.
