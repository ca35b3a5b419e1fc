# Reads failing at ss

In the first whole signoff run, same_row gave 85 errors of 420 checked at ss (1.62 V, -40 C)
and 2 at fs, and the wake run never saw its first read at ss. tt passed.

## What the probes showed

An earlier probe of port B bit 0 on the first same-row read at ss (cell q = 1) gave this
sequence, all from the schematic:

| Time (ns) | Event |
|---|---|
| 41.8 | t1 past 50%, sense_t/sense_c at 1.64/1.67 V |
| 42.2 | t2 at 50%, sense_t/sense_c at 1.64/1.68 V |
| 42.4 | bwl15 at 1.15 V, rising |
| 42.5 | bwl15 at 1.62 V, sae at 0.13 V |
| 42.6 | sae at 0.55 V |
| 42.7 | sae at 0.98 V, sense_t/sense_c at 1.31/1.30 V |
| 43.0 | sense_t/sense_c at 0.49/0.75 V, the wrong way |

The word line reached its row 0.75 ns after t1, so most of the t1 to t2 interval was spent
in the decoder, and the latch fired on about 80 mV. The isolation devices were gated by sae
itself, so the latch was still tied to both bit-lines while it resolved.

We probed the same read again on the schematic before the change, with same_row (now started
from ACTIVE by .ic) at ss, saving the port-B timing nodes and bit 0 of row 15. The first read
starts at the clkb edge at 5.05 ns:

| Time (ns) | Event |
|---|---|
| 6.3 to 6.5 | pch_n rises (precharge released from go); bbl0/bblb0 pushed to 1.649/1.652 V and then 1.661/1.672 V, 40 to 55 mV above vdd |
| 6.59 | t1 at 50% |
| 7.07 | wlen at 50%, 0.48 ns after t1 through its and2b and buf_4 |
| 7.27 | bwl15 at 0.43 V, bbl0/bblb0 at 1.662/1.680 V (18 mV apart, the wrong way for this read) |
| 7.40 | bwl15 at 1.43 V |
| 7.55 | sae at 0.29 V |
| 7.72 | sae at 1.08 V, bbl0/bblb0 at 1.638/1.080 V |

This read resolved correctly with about 0.4 V of split at the sae 50% crossing, because that
run's t2 came 0.55 ns after the word line. On the second read (clkb at 15.05 ns), port A's
write pulled ablb0 down from 16.6 to 16.9 ns, and bbl0 fell from 1.662 to 1.642 V with B's
word line still low, so one aggressor edge coupled about 20 mV in the schematic. That run
wrote only the probed nodes and gave no error count, so the failing bits of the first whole
run were not located in it.

## Cause

The sense enable was a fixed tap of an inverter chain started by the clock. It did not follow
the decoder and word-line delay, which at ss took most of the interval meant for bit-line
development. Three smaller effects made it worse: the latch was not cut from the bit-lines
before its tail opened, the bit-lines floated from the clock edge and were pushed above vdd
unequally by the precharge gate and the Y line, and the other port's write coupled about
20 mV per edge into the floating lines.

## Fix

The read path of the block note on the read path was built:

- precharge, equaliser, write driver and word line all switch at t1;
- a dummy word line per port, started from t1 and not from wlen, sets t2 from its far end,
  and t3 follows t2, so t3 cannot fall and reopen the word line while t1 is high;
- the sense amplifier's tail fires two inverters behind sae, after the isolation is off.

## Figures after the fix

All from the schematic with estimated wire loads, each run made with `signoff sim` at one
corner, before the high-Vt decoders and sense-amplifier pull-ups of the retention repair. The
README gives the figures of the whole signoff run with both repairs.

| Run | Corner | Figure |
|---|---|---|
| sense | tt | split_mv 944, errors 0, tail_margin_ps 29 |
| sense | ss | split_mv 953, errors 0, tail_margin_ps 56 |
| sense | fs | split_mv 771, errors 0, tail_margin_ps 26 |
| sense | sf | split_mv 854, errors 0, tail_margin_ps 14 |
| sense | ff | split_mv 993, errors 0, tail_margin_ps 14 |
| same_row | ss | errors 0 of 94 compared |
| same_row | fs | errors 0 of 94 compared |
| access | ss, -40 C | tcq_ns 3.83, twrite_ns 2.69, read by hand from samples.txt |
| access | ss, 125 C | tcq_ns 3.71, twrite_ns 2.84, read by hand from samples.txt |

Every sense run made 12 accesses, so the glitch edge at the fall of t3 was taken as a new read
at every corner, and it read the right value with one wlen and one t3 pulse per access.

The smallest split is far above the 104 mV row, because the sae gate and buffer alone take
about 0.45 ns at ss after the far-end detector, so the development chain has no added delay.
Read clock-to-Q was still within the 4 ns stretch figure at ss in these runs, on the kit's plain
netlists; with the kit cells extracted it is not (note on kit-cell parasitics).

The isolation-to-tail margin is thinnest at ff and sf, both at 125 C (14 ps from sae at
vdd - 0.45 V to the tail gate at 0.45 V). With a split near 1 V at sae it does not set the
read, but a sense amplifier with a smaller split would need a longer first tail-enable stage.

The access post stopped on its measurement window (clka falls before the end of the window),
so tcq and twrite were taken from each run's samples.txt with the post's own definition
(clka 50% rising to the last listed node past 90% or 10% of the supply), using the first
rising clka crossing in the window.

Not run here: same_row at tt, ff and sf, wake at ss, and any mismatch run of the sense
amplifier. One sense run costs about 3 CPU-minutes and 1.7 GB.
