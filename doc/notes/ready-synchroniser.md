# ready sampled into each port clock

ready is made by the sequencer on clk, which is asynchronous to clka and clkb. It used to go
straight into the and3 (`xtake`) ahead of the port's kit clock gate (dlclkp_4). With ready
falling at the gate latch's balance point, about 0.15 ns before the clka edge at tt, gclk came
229 ps late, so address and data were sampled late (design review R21).

Each port now samples ready with a kit dfrtp_1 (`xready`) on the rising edge of clkr, the port
clock after the retention block. The flop is reset while rst_n is low or retain is high, and
its output `ready_sync` replaces ready in the take gate. A rising edge therefore takes an
access only when en is high at that edge and ready was high at the port's previous rising
edge. The copy changes just after an edge, while the gate latch is closed, and the flop has
the whole cycle to settle before the latch closes again. Reset is applied and released only
while ready is low, where D equals the reset value, so neither can leave the flop metastable.

## Interface

| Case | Rule |
|---|---|
| Access taken | en high at the rising edge, and ready high at the port's previous rising edge |
| After ready rises | The first access is taken at the second port clock edge after the rise, so more than one and at most two port cycles after it |
| Master that samples ready itself | It samples ready at the same edge as the port, and the two can differ when ready rises within the flop's aperture of that edge. Its first access must come at the second edge after the one at which it first sees ready high |
| After ready falls | An access at the next edge can still be taken and is done whole. The header turns off two sequencer cycles after ready falls, so this holds for port clock periods up to 15 ns. Slower ports rely on being quiesced before sleep_req, as the protocol already requires |
| Clock duty cycle | No rule is added, because the flop settles within the cycle and not within one phase |

The architecture's wake-up description (first read registered one port clock edge after
ready rises) and its budget line "ready to first read edge 10" become two edges and 20 ns. The
architecture itself is not edited here.

## Falling-edge sampling was tried first

The first version sampled ready on the falling edge of clkr (kit dfrtn_1). A master that sees
ready high at its edge k then finds the port's copy high at edge k + 1, which the rising-edge
flop does not guarantee. The flop then has only the low phase to settle, and the search of the
ready_sync bench (below) shows that this is too short at ss:

| Run (ready_sync, schematic, work tree before commit 6a2a63f) | Corner | Low phase | Errors | Latest gclk | Synchroniser settled after | User time (s) | Peak memory (MB) |
|---|---|---|---|---|---|---|---|
| dfrtn_1, 5 ps steps | tt | 3 ns | 0 | 0.01 ps | 1.02 ns | 544 | 919 |
| dfrtn_1, 10 ps steps | tt | 3 ns | 0 | 0.02 ps | 1.01 ns | 327 | 918 |
| dfrtn_1, 10 ps steps | ss | 3 ns | 10 | 234 ps | 2.83 ns | 297 | 918 |
| dfrtn_1, 10 ps steps | ss | 4 ns | 7 | 374 ps | 3.83 ns | 324 | 918 |

We probed the ss runs at the failing steps. ready fell 9.6 to 9.8 ps before clk fell at the pin, within
attoseconds of the balance point, and ready_sync was still at mid-rail 2.8 ns (3 ns low phase)
and 3.8 ns (4 ns low phase) after the falling edge. Through the and3, take then moved while the
gate latch closed, which gave gclk 234 and 374 ps late and runts of 0.20 to 1.38 V. A longer low
phase only moved the failure later, because the search closes on whatever point leaves the flop
undecided when the latch closes. At tt the closest step settled within 1.0 ns, while at ss the
flop was still undecided when the latch closed. We therefore sample on the rising edge, which
gives the flop nearly the whole 10 ns minimum cycle, and accept the extra edge of latency.

## Bench

benches/ready_sync.sp holds one periphery (port_ctrl with its delay chain and dummy row, the
decoders and eight columns) with the extracted line loads on its outputs, and drives clk and
ready through kit inverters. ready also carries a second dfrtp_1 for the other port and the pin
load. clk rises at 1.5 ns, which reads word 0 and samples ready, and again 10 ns later at the
edge under test. ready's fall is placed by successive approximation, 30 steps over a 2 ns
bracket around the sampling edge, each step keeping half of the span before it while the edge
under test is still blocked. This closes on the synchroniser's balance point to about 2 as.
The row now runs 22 steps, to 0.5 fs, because ngspice's least breakpoint spacing at the deck's
10 ps step is 0.5 fs and finer steps no longer move the source (note on CI cost); the figures
below are of the 30-step runs. The
source is altered with a vector (`alter @v_ready[pwl]`), which keeps full precision. Moving it
with alterparam and reset instead re-parsed the netlist on every step (about 30 s each) and
grew the run to 3.7 GB over 33 runs. The brackets, ready held high (the normal delay) and ready
falling about 0.15 ns before the edge under test are run as well.

scripts/measure_ready_sync.tcl judges every run. gclk at the edge under test must stay below
10% of the supply or pass 90%, the sampling edge's own gclk must pass 90%, gclk must stay low
while clk is low, ready falling 1 ns before the sampling edge must block the edge under test and
1 ns after must not. errors counts every miss, and late_ps is the largest distance of a whole
gclk at either edge from the delay with ready held high. The row holds late_ps to 20 ps.
CI runs the bench at ss, where the flop settles slowest. One run costs about 14 CPU-minutes,
so ff and tt are recorded runs of `make ready-sync-records`, whose figures are given below. The
maximum time step is 10 ps, because at 100 ps the search stopped at about 0.46 ns of settling
at tt against 1.01 ns at 10 ps.

## Runs

Every figure is from `signoff sim`, one run at a time, on the design and benches of commit
ace949a, with the extracted arrays where the bench uses an array and the other blocks from their
schematics. User time and peak memory are from /usr/bin/time.

| Bench | Corner | Figures | User time (s) | Peak memory (MB) |
|---|---|---|---|---|
| ready_sync | ss | errors 0, late_ps 2.17, settled 7.82 ns after the sampling edge, balance with ready 14.9 ps after clk, last gap 1.9 as; ready 0.15 ns before the edge gives gclk 0.17 ps late | 869 | 916 |
| ready_sync | ff | errors 0, late_ps 1.33, settled 0.35 ns (0.23 ns far from the balance point), balance with ready 27.3 ps after clk | 852 | 917 |
| sleep_entry | tt | 0 errors of 196 | 341 | 3478 |
| same_row | tt | 0 errors of 94 | 198 | 3476 |
| same_row | ss | 0 errors of 94 | 171 | 3476 |
| sense | tt | split_mv 613.3, errors 0, 12 accesses, tail margin 41 ps | 186 | 1884 |
| wake | ss | twake_ns 43.75, errors 0 of 16, vdda_retain_v 1.122 | 261 | 4163 |

The recorded runs at ff and tt were made again on the circuits of commit e15b7ee (the same
command as `make ready-sync-records`, one corner at a time with its own output folder, while
other runs shared the machine; user time and peak memory from /usr/bin/time):

| Bench | Corner | Figures | User time (s) | Peak memory (MB) |
|---|---|---|---|---|
| ready_sync | ff | errors 0 of 33 runs, late_ps 1.33, settled 0.35 ns after the sampling edge, balance with ready 27.3 ps after clk, last gap -38 fs | 688 | 876 |
| ready_sync | tt | errors 0 of 33 runs, late_ps 1.32, settled 1.02 ns after the sampling edge, balance with ready 17.3 ps after clk, last gap 1.9 as | 613 | 876 |

At tt, 13 of the 30 steps left the edge under test blocked, and in each of the 17 taken steps
gclk came 0.042 ps after its delay with ready held high (262 ps). The ss figures are those of
the CI run.

At ss the closest step left ready_sync undecided for 7.8 ns, which still ends about 1.8 ns
before the gate latch closes. At ff the measured ready edge moves by up to 0.4 ps between steps
whose sources differ by far less, an effect of the time grid, so the search there ends farther
from the balance point and the last gap reads -38 fs. In every run, taken or not, gclk at the sampling edge came within
2.2 ps of its normal delay, so the copy changing just after the edge never cuts that edge's pulse.

### Wake-up

The wake bench now reads 43.75 ns at ss, 1.62 V, -40 C, against 33.67 ns before and the
specification's 50 ns. The difference is one port cycle, because the read at 55 ns is no longer
taken. In that run ready crosses 50% at 45.95 ns, 0.95 ns after the sequencer edge, and the clka
edge at 45 ns comes about 0.9 ns ahead of it, so the edge at 55 ns samples ready and the read at
65 ns is the first one taken. dout settles at 69.0 ns.

The worst phase of clka is an edge just before ready rises. The edge after it samples ready
high and the read is taken one cycle later, two cycles after the rise, which is 0.9 ns later
than in the bench. An edge at the flop's balance point can only decide for the earlier edge or
for this one, and the flop settles within the cycle (ready_sync, above). The worst case is
therefore 43.75 + 0.9, about 44.7 ns, within 50 ns. It is bounded from the bench run and was not
simulated at that phase.

The wake bench now runs with its own stimulus at the worst phase of the port clocks against ready
and of sleep_req against clk, both searched at ss. The note on wake-up at its worst phase gives
the searches and the figure.

### sleep_entry

sleep_entry used to pulse each port clock only at its writes, so with the synchroniser the
outcome of a write would follow the port clock's last edge, up to 20 ns earlier. Both port
clocks now run throughout, as a master's would, at 10.2 ns (A) and 9.8 ns (B) against the
sequencer's 10 ns. In each trial the edge that samples ready lands near the ready fall and the
write follows one cycle later, with en low at every other edge. The check is unchanged (each word
old or new whole, every other cell unchanged, ready low and high again), and its time moved
from 14.5 to 17 ns after the sequencer edge because the writes now come about 10 ns after it.
At tt ready fell 0.55 ns after the sequencer edge, and the sampling edges came at these pin
phases from that edge:

| Trial | Port A edge (ns) | A write | Port B edge (ns) | B write |
|---|---|---|---|---|
| 1 | -0.40 | taken | +1.10 | not taken |
| 2 | 0.00 | taken | +0.70 | not taken |
| 3 | +0.35 | taken | +0.30 | taken |
| 4 | +0.80 | not taken | -0.10 | taken |

### Other benches

- active_start (same_row, offset, disturb, second_edge, collision, access, sleep_entry) presets
  each port's copy to 1 through the operating point, as the sequencer's flops are preset.
- The pattern bench, which starts from a supply ramp, runs idle edges every 6 ns from the end of
  reset, and its accesses start at 36 ns instead of 30 ns.
- sense.sp gives each port clock an idle edge at 1.5 ns, after reset.
- The retention run starts in RETAIN, where the flop is held reset. Its port clocks run 2 ns
  behind clk, so the edge at 47 ns samples ready and the first read is taken at 57 ns. The run
  ends at 67 ns and checks dout and every cell at 66.5 and 66.7 ns. The wake bench has its own
  stimulus (note on wake-up at its worst phase).
- The mismatch slices copy port_ctrl from gclk on and need no change. The Y decoder's unit deck
  runs the whole port_ctrl with its reset held high and sets the go flop and the ready copy by .ic.
- unit_retention_leakage.sp holds the port in RETAIN, where the flop is reset, and was not rerun.
- The power benches start from the sequencer preset in ACTIVE and pulse the port clocks only at
  accesses, so each port's copy is preset to 1 by the operating point, as in active_start;
  otherwise their first access (5 ns) would not be taken.

## Open

- ready_sync searches ready's fall only. A rise at the balance point is argued to behave alike
  and is not run.
- ready_sync at ff and tt runs outside CI only. The pattern, retention, offset, disturb,
  second_edge, collision and access benches run in CI after these changes.
