# Wake-up at its worst phase

The wake_up row is the time from the fall of sleep_req to the last douta bit settled on the first
correct read, at ss, 1.62 V, -40 C. Two phases of asynchronous inputs set it:

- The sequencer takes the request at a clk edge only if its gate latch saw sleep_req low before
  that edge. A request that just misses an edge waits almost a whole clk cycle more.
- A port takes its first access at the second of its own edges after ready rises (note on ready
  sampled into each port clock). A port edge that just misses ready's rise adds almost a whole
  port cycle.

The two add. The request's phase moves only the start of the count, while ready rises at the clk
edge that enters ACTIVE, two edges after the one that takes the request, whatever the request's
phase. The wake bench used to share its run with retention, with sleep_req 0.2 ns after a clk
edge and the port edges 0.9 ns ahead of ready's rise. That gave 43.57 ns in the clean-clone CI
run of commit 80b4c56, from one phase of each.

## Searches

`make wake-phases` runs two searches at ss, 1.62 V, -40 C, outside CI
(benches/records/wake_phase.toml):

- wake_request holds the sequencer with the loads that retain and ready drive in the macro. The
  sequencer starts in RETAIN, and clk rises at 5 ns (the edge under test) and at 15 ns.
- wake_port holds one periphery with the extracted line loads, port B's cells that see its clock,
  retain or ready, and the sequencer preset in WAKE, so ready rises after the clk edge at 3 ns.
  Both port clocks come from one source, which rises near ready's rise (the sampling edge) and
  10 ns later (the edge under test).

Each search runs its two brackets and 20 steps of successive approximation on a 2 ns span, which
closes to 2 fs, and then a guard run 10 ps to the worst side of the closest step. The source is
moved by altering its vector, and the maximum time step is 10 ps. scripts/measure_wake_phase.tcl
judges every run. The request must be taken by the edge under test or, when missed, by the next
edge, and a runt of the gated clock must not leave retain between the rails. A port edge under
test must give a whole gclk or none, its copy of ready must agree with it, and no gclk may come
before it. A search that finds no crossing, leaves a gap over 1 ps or has its guard run on the
wrong side fails.

The guard keeps each latch away from its balance point, where it hangs. Near the request's
balance the sequencer's gated clock came up to 4.61 ns late on the taken side, and near the
port's balance ready_sync settled up to 3.91 ns after the sampling edge. On the worst side every
run resolved before the next edge (the next clk edge took the missed request, and the port's copy
sat at a rail at the edge under test), and the count then runs from that next edge. The phase
used is therefore at most 10 ps short of the worst, and the two guards together at most 20 ps.

Both searches ran on the tree of commit 3f5ff1f, with the kit cells from Magic's extraction of
their layouts, one after the other. The user time of each is ngspice's elapsed time, and the two
add up to the 2025 s of user time that /usr/bin/time gave for the whole `make wake-phases`. Peak
memory is ngspice's maximum program size.

| Search | Balance from clk's source edge | Last gap | Phase used | At the pins, phase used | Other figures | User time (s) | Peak memory (MB) |
|---|---|---|---|---|---|---|---|
| wake_request | sleep_req's source 302.414 ps ahead | 0.092 ps | 292.443 ps ahead | sleep_req falls 317.6 ps before clk rises | 0 errors in 23 runs, five runts of 1.06 to 1.33 V that each left retain at a rail, the taken pulse up to 4.40 ns late | 366 | 281 |
| wake_port | port clocks' source 1249.606 ps behind | 0.002 ps | 1239.605 ps behind | clka rises 78.0 ps after ready crosses half the supply | 0 errors in 23 runs, no runt, every gclk within 1.44 ps of its delay, ready_sync settled up to 9.70 ns after the sampling edge | 1621 | 1126 |

The same searches on the kit's plain netlists (commit d5c2ddd) balanced at 234.902 ps ahead and
851.800 ps behind, and took 147 and 724 s.

## Wake bench

The wake bench now has its own stimulus (scripts/gen_bench.tcl wake). It starts in RETAIN like
the retention run, starts the edge of sleep_req's source 292.443 ps ahead of that of clk at
25 ns, and runs both port clocks' sources 1239.605 ps behind clk's. WAKE follows at 35 ns and ACTIVE at 45 ns,
the port edge at 46.24 ns reads ready low, the edge at 56.24 ns samples it, and the read at
66.24 ns is the first one taken. Five require lines hold the run to that plan, so the bench gives
no figure if a phase did not land: retain still high at 34.5 ns, and each port's ready_sync low
9.5 ns after the edge at 46.24 ns and high 19.5 ns after it.

The full-array run takes 200 ps as its maximum time step, and with that step ready crosses half
the supply later than with the searches' 10 ps. On the plain netlists we ran the wake_port deck at
the phase then used with both steps to see it: ready at 0.896 ns after the clk source edge with
10 ps and 0.965 ns with 200 ps, the same 0.965 ns as in the wake run, while clka moved by 1 ps.
The figure counts from the request to the port edges that the stimulus places, so it is taken at
the phase found with the finer step.

| Run | Figures | User time (s) | Peak memory (MB) |
|---|---|---|---|
| wake, ss, 1.62 V, -40 C | twake_ns 46.408, errors 0 of 16, vdda_retain_v 1.122 | 267 | 4157 |

The run is `signoff sim signoff/tiadp10.toml wake --corner ss` on the extracted full array with
the kit cells from their extracted layouts and the other blocks from their schematics, on the
tree of commit 2527608. In it sleep_req crosses half the supply at 24.78 ns, ready rises at
46.47 ns, 0.23 ns after the port edge that reads it low, both copies of ready rise at 57.34 ns
and the last douta bit settles at 71.19 ns.

On the kit's plain netlists the bench gave 44.84 ns at the phases of the first searches, 1.27 ns
more than the 43.57 ns of one phase. That matches, to 2 ps, the sum of
the two moves against the old stimulus: the request 0.425 ns earlier and the port edges 0.842 ns
later. The note on ready sampled into each port clock estimated 44.7 ns at the worst port phase,
from a run that gave 43.75 ns and a shift of 0.9 ns, and the design review (R29) put up to 0.43 ns
more from the request on it, about 44.95 ns. Neither was simulated. The simulated 44.84 ns is
0.11 ns below that estimate and 5.16 ns within the 50 ns limit.

## Retention run

With wake in its own run, the retention stimulus keeps only what retention_data and
retention_current need. The current is still averaged from 5 to 25 ns, two whole clk cycles in
RETAIN, and sleep_req still falls just after the edge at 25 ns. The port clocks now run 2 ns behind
clk instead of in phase, so their edge at 47 ns samples ready at every corner and the read at 57 ns
is the first one taken. This drops the port cycle that only the wake figure needed, and the run
ends at 67 ns instead of 75 ns. Every cell and both ports' reads are still checked, at 66.7 and
66.5 ns, and two require lines need each ready_sync high at 56.5 ns. The port inputs also hold
their read levels from the start, so no input but the clocks moves inside the current's window.

| Run | Figures | User time (s) | Peak memory (MB) |
|---|---|---|---|
| retention, fs, before (75 ns) | iddq_ua 0.916, errors 0 of 272, vdda_retain_v 1.243 | 153 | 4126 |
| retention, fs, after (67 ns) | iddq_ua 0.807, errors 0 of 272, vdda_retain_v 1.243 | 132 | 4123 |
| retention, ff, before (75 ns) | iddq_ua 2.581, errors 0 of 272, vdda_retain_v 1.616 | 127 | 4126 |
| retention, ff, after (67 ns) | iddq_ua 2.637, errors 0 of 272, vdda_retain_v 1.616 | 102 | 4123 |
| retention, tt, after | iddq_ua 0.554, errors 0 of 272, vdda_retain_v 1.528 | 108 | 4124 |
| retention, ss, after | iddq_ua 1.191, errors 0 of 272, vdda_retain_v 1.122 | 133 | 4123 |
| retention, sf, after | iddq_ua 0.920, errors 0 of 272, vdda_retain_v 1.353 | 130 | 4124 |

Each run is `signoff sim signoff/tiadp10.toml retention --corner C` on the extracted full array
with the kit cells from the kit's plain netlists, one full-array run at a time, with other work
sharing the machine. The before runs used the stimulus of commit d5c2ddd, and the after runs
that of the commit that adds this note. At fs the run takes 14% less user time and at ff 20%
less. The five corners now take 605 s of user time.

The retention current moved by 2% at ff and 12% at fs, both far inside the 20 uA limit. The
window holds the same number of port clock edges, 2 ns later, and no input change. The inputs
used to change at 3 ns, and the 2 ns before the window averaged 6.3 uA at fs. Over each of the
window's two clk cycles the mean at fs differs by up to 0.3 uA between the two runs. We did not
split the difference further.

## Not run

- The phase searches ran at ss only, the wake row's one corner.
- The wake bench ran at ss only. The wake_wave record and the datasheet plot of the waveform
  were not run again.
- Retention at tt, ss and sf ran only with the new stimulus.
