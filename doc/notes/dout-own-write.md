# dout taken over by the port's own write at ff

Port B reads 0 from word 1 and then writes 1 into it, with no read after the write (accesses 2
and 3 of the sense bench). At ff, 1.98 V, 125 C doutb went to the written 1 during the write.
port_ctrl keeps dout until the next read, and no bench checked the writing port's dout, so
every run passed.

## Cause

sae is t2 AND NOT weq, so in a write sae stays low and the sense amplifier's isolation PMOS
stays on for the whole access. The write driver pulls one bit-line to ground and the sense
node behind it follows down to one threshold above ground (0.73 V lowest at ff). The output
inverter on that node trips, and the NOR latch behind it takes the set. How far the inverter
trips depends on the corner (sense output peak 1.92 V at ff, 160 mV at tt, 106 mV at sf, 6 mV
at ss), so some supply and temperature between tt and ff set the latch only partly.

## Fix

The output latches take the sense outputs only while sae is high. Each NOR of the set-reset
pair became an a21oi whose AND input pairs the sense output with sae_q, a copy of sae made by
its own and2b and buf_2 from weq and t2. With sae_q low the set input has no path at all, so
a write cannot set or partly set the latch at any corner. The sense amplifier is unchanged.

sae_q has its own gate, not a buffer on sae_int. A first cut hung a buf_2 on sae_int beside
sae's buf_4, which slowed the sae edge and cut the margin from isolation off to tail on at ff
from 24.3 ps to 16.9 ps. With its own gate the margin is 22.6 ps at ff.

## Checks

- sense (every corner) now fails when doutb leaves 0 by more than a quarter of vdd from the
  clock edge of the write to 0.5 ns after the next read's edge, and prints the peak as hold_mv.
- same_row (every corner) checks the writing port's dout through the pins, all eight bits, as a
  level within a quarter of vdd of the last value it read, over each of its writes (plan line
  `hold` of scripts/measure.tcl, with its tests). A writes 0x00 and then 0xc3 over a dout of
  0x00, and B writes 0x3c and then 0xff over a dout of 0xff, so both directions are covered.

## Runs

All runs are `signoff sim` on the work tree, one bench at one corner, with the blocks as
schematics and the array's extraction where the bench uses it.

| Run | Before the fix | After the fix |
|---|---|---|
| sense, ff: errors, hold_mv | 1, 1981 mV (dout went to the written 1) | 0, 0.005 mV |
| same_row, ff: errors, worst hold | 12 of 126, 102% of vdd (bits 0, 1, 6 and 7 of both ports take the written value) | 0 of 126, 0.002% of vdd |
| same_row, tt, ss, sf, fs | | 0 of 126 at each, 0.0001% of vdd or less |
| sense, tail margin (ps) at tt, ss, ff, sf, fs | 39.3, 81.7, 24.3, not run, not run | 39.6, 82.9, 22.6, 55.8, 52.5 |
| sense, split at sae (mV) at tt, ss, ff, fs | 601.8, 603.1, 656.7, not run | 614.2, 619.7, 661.3, 480.6 |
| access, ss: read clock-to-Q at -40 C and 125 C | 3.87 ns, 3.73 ns (CI of the landed macro) | 3.894 ns, 3.769 ns |
| access, ss: write time at -40 C and 125 C | 3.11 ns, 3.18 ns (same) | 3.113 ns, 3.177 ns |

The a21oi's series pair makes the latch about 25 to 40 ps slower than the NOR it replaces, so
read clock-to-Q kept 0.106 ns to the 4 ns stretch row at ss, -40 C, on the kit's plain netlists.
With the kit cells extracted the stretch row is missed (note on kit-cell parasitics).
