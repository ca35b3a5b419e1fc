# Read path

Each port times its sense amplifier from a dummy word line. The dummy copies the gate and
driver of a real row and carries the load of a real word line, so the sense enable follows
the decoder and the word-line RC at every corner instead of an inverter chain started by the
clock.

## Timing chain

| Step | Started by | Ends at |
|---|---|---|
| Decode and Y settling | go (clock edge) | word line at 50% of vdd at the farthest pair |
| Precharge and equaliser off, write driver enabled, wlen on | t1 | row driver input |
| Word line to the farthest pair | wlen | dummy word-line far end |
| Bit-line development | far-end detector (detect) | t2 |
| Read word line off | t2 on a read | word line down just after sae |
| Latch cut from the bit-lines, then tail on | sae (t2 on a read) | latch resolved |
| Write word line off, precharge on | t3, after t2 | bit-lines restored |

The precharge and equaliser stay on until t1, so the bit-lines sit equal at vdd until shortly
before the word line rises. The write driver is enabled at the same point, because it must not
fight the precharge.

pch_n and wen are each t1 AND NOT t3. wlen is t1 AND NOT t3 AND NOT (t2 AND a read), one
a211oi behind an inverter on t1, so a read's word line falls at t2 and a write's at t3. go is
cleared while t3 is high, t1 falls after go, and the dummy row falls after t1. t2 and t3
therefore fall only after t1 has fallen, and no enable can turn on a second time within one
access. The lockout (idle = NOR(go, t3)) reopens
when t3 falls, which is after the bit-lines have been restored.

## Y-line settling

The selected Y line must be settled before the word line of the accessed row reaches 50% of vdd
at the farthest pair. Settled means the selected line above 90% of vdd and the port's other Y
line below 10% of vdd. The X devices of the row start to conduct only as the word line passes
about half of vdd, so until then the pair's internal nodes are cut from the bit-lines. In that
time the Y device connects the addressed cell to its internal nodes, and the cell restores
nodes that the last access left in the opposite polarity. A node still at the opposite level
when its X device opens would pull the wrong bit-line down first, which works against the
split like an offset. The other Y line must be low, or the cells of the other word leave hold
and the two cells of each pair are shorted through the internal nodes.

The rule is set against the word line and not against t1. The Y decoder starts from go, and
the word line reaches its row a wlen gate and buffer, a row gate and a driver after t1. With
the extracted Y lines the selected line settles up to 0.17 ns after t1, which does no harm,
because the word line is then still more than 0.25 ns away (note on Y-line load).

The lead must be at least 0.1 ns at every corner, and at ff with -40 C, where the word line
follows t1 most closely. The unit deck that measures it lumps each Y
line and word line into one node, because the extraction holds capacitance only, and it runs
without mismatch from an ideal supply. Three effects are therefore held in the 0.1 ns:

- the local mismatch between the Y path and the word-line path, which share only go (8.9 ps
  sigma in ten samples at ff, so about 27 ps at 3 sigma);
- the metal of a Y line, a met3 bus and eight met2 tracks, which adds under 10 ps at the
  farthest cell;
- supply droop under the Y drivers, whose 40 um PMOS draw the largest current of the access,
  and which the deck cannot show.

The word line's own resistance only delays the far pair, which adds lead. The first two come
to under 40 ps, and the rest of the 0.1 ns is kept for the droop.

## Dummy word line

The dummy_wordline block holds one row gate (NAND3) and one word-line driver with the sizes of
row 15 of the row decoder. The sizes are kept in one parameter line of the block, which must
change together with that row. The two predecode inputs are tied high. The word line carries
16 X-device gates and eight tiles of wire with the coupling to the other port's word line, and
an inverter at its far end (detect) starts the development chain. The X-device loads have
their source and drain on vss, so they invert earlier than the X devices of a row being read
and the dummy runs slightly slow, which only adds development time.

The dummy is started from t1 through its own a211oi gate, with the other inputs tied low, and
buf_4 buffer, the same cells as the wlen path, behind the same inverter on t1. Its input line carries only the dummy row gate and a short wire, so it runs
ahead of wlen by the delay that the 16 row-gate inputs and 50 um of wire add to the real buffer
(0.11 ns at tt). The development still leaves more than three times the split that the sense
amplifier needs at every corner (note on power). It is not gated by t3. If it were, t3 would pull the dummy down as soon as it rose,
t2 and t3 would fall while t1 was still high, and wlen, the precharge release and wen would
turn on again.

The development chain is one minimum inverter from detect to t2. The sae gate and its buffer
behind it take about 0.27 ns at tt, and the word line of a read, ended at t2, takes about as
long to fall, so the line is down just after sae. Every stage added to the chain would lengthen
the read's bit-line swing, which the precharge restores on every read (note on power). t3 is
two more inverters of 0.38 um length behind t2, which puts it where three development stages
and 0.3 um had it at ss, so the word line of a write stays high until the cell has flipped
through the X and Y stack.

## Sense amplifier

The isolation devices are gated by sae directly. The latch tail is gated by sae through two
inverters inside each sense amplifier, so each amplifier's tail delay matches its own load and
the latch is cut from the bit-lines before it evaluates. The first inverter has a strong
pull-up and a weak pull-down of 0.5 um length, so it trips late on the sae rise. The isolation
PMOS is off once sae is one threshold below the higher bit-line, and the tail conducts once
fire passes the tail NMOS's threshold. The time between the two must be at least 20 ps. It is
least at ff, 125 C, where the isolation PMOS has its lowest threshold (note on the sense tail
margin).

The latch NMOS pair is 2 um by 0.3 um for an offset of about 9 mV sigma, 27 mV at 3 sigma.

## Split required at sae

The split at sae must be at least 104 mV: twice the 3-sigma offset (54 mV) plus 50 mV of
coupling from the other port. The tile wire model couples 0.03 fF per row from ablb to bbl and
from ay0 to bblb past the vss shields, 0.48 fF over 16 rows against 20 to 30 fF of bit-line,
which is about 25 mV for each full-swing aggressor edge at 1.62 V. Two edges of a write on the
other port (its Y line and bit-line at the start, or their restore at the end) can both fall
inside one development window, hence 50 mV. This is more than the 15 mV of coupled
differential that the architecture budgets, and the difference is carried by the development
time rather than by the shields.

## Checks

The sense bench runs one port's read path alone: one column with its precharge, write driver
and sense amplifier, a real pair on row 15 and load tiles on rows 0 to 14, seven more columns
loading the control lines, and the port's control (port_ctrl, delay chain, dummy row, row
and Y decoders). The other port is built the same way, without sense amplifiers, and writes a
1 into the other word of the same pair, so its bit-line and its Y line switch beside the read.
Every input comes through a kit inverter.

| Access | Port B | Port A | Checks |
|---|---|---|---|
| 1 to 3 | reads 0 from word 1, internal nodes preset against it on the first | writes word 0 with clka 0.6, 0.9 and 1.2 ns before clkb, so its bit-line and Y-line restore falls into B's development | split, value |
| 4 | writes 1 into word 1 | idle | |
| 5 to 11 | reads 1 from word 1 | writes word 0 with clka 0.4 to 1.0 ns after clkb in 0.1 ns steps | split, value |
| 12 | a second clkb edge at the fall of t3 of access 11, taken as a new read of word 1 | idle | value, one wlen and one t3 pulse per t1 pulse |

A write of 1 pulls ablb low, which couples into bbl, and raises ay0, which couples into bblb,
so the start of port A's write works against a read of 1 and its restore against a read of 0.

It prints split_mv, the smallest split at the sae 50% crossing over all reads taken in the
direction of the stored value, and errors, the wrong read values plus any wlen or t3 pulse
beyond one per t1 pulse. It also prints tail_margin_ps, the least time over all reads from the
isolation PMOS turning off to the tail NMOS turning on, each at its own threshold. The
thresholds are the devices' vth at the run's operating point, printed as vtp_iso_mv and
vtn_tail_mv, and each crossing must fall inside its own access. Each measure has its own name,
so a failed one voids the run. The rows sense_split (at least 104 mV), sense_resolve (0) and
sense_tail_margin (at least 20 ps) run in CI at ff, sf and fs, which bound them, and
sense_tail_margin_ff_cold at ff with -40 C. tt and ss are a recorded run (make sense-records).

The Y decoder's unit deck (unit_y_decoder) checks the settling rule. It runs
port_ctrl, the delay chain, the dummy row, the row decoder and the Y decoder of one port, with
word lines loaded like the extracted bwl15 and Y lines loaded like the extracted by0, and the
other port's Y line coupled to y0. The rows y_line_margin (at least 0.1 ns, with
y_line_margin_ff_cold at ff and -40 C) and y_line_hold (no access in which a Y line leaves its
level while the word line is high) run in CI at ff, where the word line follows t1 most
closely, and the other corners are a recorded run (make y-decoder-records, note on Y-line load).

same_row at every corner and wake at ss cover the read path in the whole macro.
