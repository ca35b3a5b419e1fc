# Read path timed from the word line

The first cut fired the sense amplifier at a fixed tap of an inverter chain started by the
clock. At ss, 1.62 V, -40 C the word line reached the farthest row 0.7 to 0.75 ns after tap
t1, so most of the t1 to t2 interval was spent in the decoder and the latch fired with about
80 mV of split. Its isolation devices were gated by sae itself, so the latch was still tied to
both bit-lines while it resolved. The bit-lines also floated from the clock edge to the word
line, about 1.7 ns at ss, and were found 20 to 60 mV above vdd and unequal when the word line
rose. This note gives the read path that replaces it.

## Timing chain

| Step | Started by | Ends at |
|---|---|---|
| Decode and Y settling | go (clock edge) | t1 |
| Precharge and equaliser off, wlen on | t1 | row driver input |
| Word line to the farthest pair | wlen | dummy word line far end |
| Bit-line development | dummy word line detector | t2 (sae) |
| Latch cut from the bit-lines, then tail on | sae | latch resolved |
| Word line off, precharge on | t3, after t2 | bit-lines restored |

We keep the precharge and equaliser on until t1 instead of releasing them at the clock edge,
so the bit-lines sit equal at vdd until just before the word line rises. The write driver is
enabled from the same point, because it must not fight the precharge.

## Dummy word line

Each port has one dummy row: the same NAND3 gate and word-line driver as a real row, with its
two predecode inputs tied high, driven by wlen. Its word line carries the load of a real one
(16 X-device gates with their sources and drains tied off, and eight tiles of wire with the
coupling to the other port's word line), and it is tapped at the far end, beyond bit 7. An
inverter there detects its rise and starts the development delay, so the sense enable follows
the decoder and the word-line RC at every corner instead of a chain started by the clock.

The development delay is a short inverter chain. It is sized so that, at ss and fs at -40 C
with the weakest cell at -3 sigma, the split at sae is at least twice the sense amplifier's
offset at 3 sigma plus the coupled differential from the other port's write. The pair's
internal nodes are taken as left in the opposite polarity by the previous access of the other
word on the same port, because that is the worst start.

t3 is taken from t2, so the word line stays high long enough for both a read and a write. The
write path uses the same dummy, and its word line must stay high until the cell has flipped
through the X and Y stack at fs, -40 C.

## Sense amplifier

The isolation devices are gated by sae directly, and the latch tail by sae delayed through two
small inverters inside each sense amplifier, so the latch is cut from the bit-lines before its
tail opens. Each sense amplifier has its own delay, so the eight stay matched to their own
loads.

## Checks

- A short bench of the read path alone (one column with its precharge, write driver, sense
  amplifier, a real cell and the bit-line load of 15 more rows, the port's control and the
  dummy row) prints the split at sae and the resolved value, at every corner, with the
  internal nodes preset opposite. Its rows are the project's own.
- same_row at every corner and wake at ss cover the read path in the whole macro.
- A mismatch row: the sense amplifier resolving the split it gets at ss, -40 C, in every sample.
