# Runs killed for memory, and CI over its CPU time

## Memory

One transistor run of the whole macro peaks at 2.97 GB on array_crit and 3.63 GB on the
full array (Maximum ngspice program size, from the rusage report of same_row at tt and
pattern at tt, `signoff sim`). signoff started one run per core, so eight full-array runs
at once passed the 24 GB of the machine and the kernel killed them with signal 9. That is
the likely cause of the killed pattern, retention and same_row runs of the first whole run.
`make signoff` now passes `-j 5` (JOBS in the Makefile), which holds five runs at 18.2 GB.

## CPU time

same_row cost 786 CPU-s at tt and 883 at ss, and 1000 of its 1260 ns were a dwell. The dwell
now ends by .ic (every internal node of the real pairs preset at the level that pulls the
next word's cells hardest), benches whose subject is not reset start in ACTIVE by .ic, and
same_row is split into its own row and the rows offset, disturb, second_edge and collision.

Every deck ends with `rusage all`, and `scripts/run_costs.tcl` prints the time and peak
memory of each run after `signoff run`, with their sum. Each run costs about 50 s of netlist
expansion and parsing before it simulates, so the own rows run at the corners that bound
them and not at all five.

The full-array runs that start from a preset operating point (retention, wake, power) spent
most of their time in dynamic gmin stepping. We tried three things, each at ff (retention)
or tt (power), on the schematic:

| Attempt | Operating point | Whole run |
|---|---|---|
| none | gmin stepping, about 340 s | retention 495 s, power 613 s |
| `.options rshunt=1e12` | gmin stepping still, about 275 s | retention 387 s |
| `.options itl1=500` | plain Newton, but about 440 s | retention 541 s |
| `.nodeset` of every preset cell's high node at vdd | plain Newton, about 100 s | retention 203 s, power 390 s |

The nodeset only guides the first Newton steps and is released for the final solution, so
the rail still settles where the leakage puts it: vdda_retain_v = 1.6158 V and iddq_ua =
40.575 with it, 1.616 V and 40.573 without. We keep the nodeset and neither option.

## Whole run

The whole `signoff run` of this landing (schematic, every row of the configuration) took 133.7
minutes of ngspice time over 114 runs, and 27.8 minutes of wall time with five runs at once.
The largest run peaked at 3757 MB. The nodeset removes gmin stepping at tt, ss, ff and sf, but
not at fs, -40 C, where the operating point still dominates: retention 1046 s of its 1159 s,
disturb 360 s of 475 s, collision 130 s of 390 s, offset 132 s of 278 s. Without those four
operating points the run would fit in 120 minutes. The likely cause is the floating internal
nodes of the pairs (word and Y lines low), whose only paths are leakage of femtoamperes at
-40 C with slow NMOS. This stays open until they get a guess of their own.

## Three runs at once

`make signoff` now starts three runs at once instead of five. The clean-clone `.ci/run` of
commit 7621d11, the first with the mismatch slices and the drawn arrays, took 164.9 minutes of
ngspice time over 207 runs and 58 minutes of wall time. The per-run times did not fall against
the earlier runs with five at once: some decks ran faster (power 410 s against 560 s, retention
at fs 944 s against 1159 s) and others slower (collision 471 and 505 s against 295 and 390 s,
unit_row_decoder 28 to 48 s against 16 to 18 s). The shell's user time for the whole run was
166 minutes, so the ngspice figures are CPU time and not waiting. We read this as the machine's
own variation between runs rather than a gain or loss from the lower count, and keep three for
the memory it leaves free. The operating points at fs are the subject of their own note.

## The drawn arrays

Magic's extraction of array_crit holds 2728 transistors against 1728 in the schematic array,
800 of them in the dummy ring with all four terminals on vss. They carry no current and no
charge, but each costs its share of memory and of every full evaluation. A copy of same_row at
tt cut to 3 ns, run in plain ngspice with and without them:

| Netlist | Peak memory | Expansion and parsing | Operating point and first 50 iterations |
|---|---|---|---|
| Magic's extraction | 3898 MB | 57.5 s | 55.2 s |
| without the 800 shorted transistors | 3290 MB | 53.4 s | 44.8 s |

The benches therefore simulate Magic's extraction less those transistors. `make layout` runs
`signoff extract` on each array and scripts/drop_shorted.tcl leaves them out, and
signoff/tiadp10.toml names the result as the cells' own extraction, which signoff matches
against the schematic. Every other device and every capacitor stays.

The first whole run on the extraction (same_row at every corner, access, pattern and
retention at three corners before it was stopped for later changes) ran same_row in 278 to
430 s against 183 to 359 s on the schematic arrays, pattern in 1510 s against 932 s, and
retention in 450 to 1053 s against 324 to 344 s at the same corners, most of the rise in gmin
stepping (note on operating points at fs).

## Runs at once from cores and memory, and CI's own times

The clean-clone CI after the drawn macro landed printed a sum of 271.7 minutes and took 96
minutes of wall time with three runs at once. The same main, cloned clean and run with five at
once and noopiter, took 18.6 minutes of wall time and 82.5 minutes of user time. Single runs
moved by up to five times between the two (retention at fs 2002 s and 448 s), so ngspice's
elapsed time measures the machine's load as much as the deck. We now judge CI by user time.

- The Makefile sets JOBS to the smaller of the core count and the memory at 4.6 GB a run (a
  full-array run peaks at 4.1 GB), so five on this machine and two on a 2-core one.
- signoff/tiadp10.toml passes `.options noopiter`. access at ss on the same design gave read
  clock-to-Q 3.8939 ns before and 3.8952 ns after at -40 C and 3.7689 ns both times at 125 C,
  and write time 3.1130 and 3.1128 ns at -40 C and 3.1770 ns both times at 125 C (`signoff
  sim` in the work tree, after the output-latch change, extracted array_crit).
- `make signoff` prints the wall and user time of each configuration's `signoff run`, and
  `.ci/run` those of the whole of `make test`, beside the sum of run_costs.tcl. The user time
  counts every process that was waited for, ngspice under signoff included, so it is the CPU
  time that the 120-minute budget is held to.

## CI after the synchroniser and power rows

The clean-clone `.ci/run` of commit 5df718a, with an empty HOME on a machine with eight cores
and 24 GB (five runs at once), ended with exit status 0 and printed:

| Part | Wall (s) | User (s) |
|---|---|---|
| signoff/array.toml | 81 | 89 |
| signoff/array_crit.toml | 44 | 83 |
| signoff/tiadp10.toml | 2220 | 9029 |
| the whole of make test | 2359 | 9215 |

The sum of ngspice's times was 151.1 minutes over 212 runs of tiadp10.toml, close to the user
time because no run waited for a core. The 153.6 minutes of user time are over the 120 that CI
may spend, against 82.5 minutes for the main that the earlier run measured. The rows added since
then take 3117 s of the sum: power at 40 cycles of random traffic (1129 s, against about 405 s
for ten cycles), power_toggle (746 s), ready_sync at ss (637 s) and the Y decoder's unit deck at
six corners (605 s). Each of them was asked for so that a figure settles or a fault is covered,
and we found no shorter form that judges the same thing: the random row needs its 40 cycles for
1% at two sigma (note on power), the toggle row's pattern repeats every 14 cycles, ready_sync's
30 steps are what reach the balance point, and the Y rule holds at every corner.

The attempts on record that cut CPU time are the preset nodes by nodeset (retention 495 to
203 s), the dwell of same_row ended by .ic with the own rows at their bounding corners, the
800 shorted dummy transistors left out of the extraction (a sixth of each operating point),
and noopiter (8.5% off retention at fs), with the run count fitted to cores and memory so that
no run waits. The lever still untried is fewer nodes held by .ic: each costs about 30 ns per
circuit equation in every operating-point iteration, and the full-array benches hold one node
of every cell. A second clean-clone run, of commit 034a525 (a change to a measuring script only),
took 2431 s of wall time and 9115 s of user time, so ci_cpu stays open with 151.9 minutes as its
best figure.

## CI with the model, the logic rows and the flow

The clean-clone `.ci/run` of commit 80b4c56, with an empty HOME on the same machine (five runs
at once), ended with exit status 0, every configuration SIGNOFF PASS, and printed:

| Part | Wall (s) | User (s) |
|---|---|---|
| signoff/array.toml | 101 | 108 |
| signoff/array_crit.toml | 52 | 105 |
| signoff/tiadp10.toml | 3155 | 11678 |
| the whole of make test | 3322 | 11905 |

The user time grew by 2790 s over the run of 034a525. By their own times the additions come to
about 1000 s: the model bench at five corners (667 s of ngspice time, two thirds of it the
reference read of the extracted array_crit), the flow (91 s of wall time), the two logic
benches (seconds) and the fault on the t1 stages (two access runs, about 240 s). The other
1800 s or so are the same 212 ngspice runs taking longer: their sum of ngspice's elapsed times
grew from 151.1 to 178.6 minutes, with the same deck and stimulus for each. We took that for
the new jobs sharing the machine with them, but did not probe it, and the third run below
does not bear it out. The 198.4 minutes are the figure of ci_cpu now; 151.9
minutes (034a525, without these rows) stays the best on record.

A second clean-clone run, of commit a70ba9a (a make target for a record run, tests of the plot
generator and documents since 80b4c56), ended with exit status 0, all three configurations
SIGNOFF PASS with the same figures, in 3256 s of wall time and 12012 s (200.2 minutes) of user
time; the 212 ngspice runs summed 180.7 minutes.

A third clean-clone run, of commit 6bf8acc (the review's mends: more levels checked by the
model reference and the leakage record, order checks on the model's terms, and documents),
ended with exit status 0, all three configurations SIGNOFF PASS with the same figures, in
2715 s of wall time and 9606 s (160.1 minutes) of user time; the 212 ngspice runs summed 144.9
minutes, against 178.6 and 180.7 in the two runs before with the same decks. The jobs were the
same in all three, so the difference is not the new rows; what else loaded the machine was not
probed. 160.1 minutes, still over the 120, is the best figure with these rows.

## Runs fitted to memory, and the cuts for the periphery's room

A clean-clone CI of 5d5657a took 39.3 minutes of wall time and 138.6 minutes of user time with
five runs at once. Another 4 GB simulation on the machine at the same time made the kernel kill
pattern_tt (exit -9). One full-array run peaks at 4.21 GB of resident memory (4,205,808 kB,
`/usr/bin/time -v` of power_toggle at tt), and the machine has 24.7 GB, so five such runs leave
less than 3.7 GB for the system, signoff and the page cache.

- The Makefile sets JOBS to the smaller of the core count and (MemTotal - 4 GB) / 4.2 GB, so
  four on this machine and two on a 2-core one, which leaves at least 3 GB free with four
  full-array runs at once.
- `make signoff` samples MemAvailable every second for the whole of its runs and prints the
  least that was free (scripts/memory_report.tcl, with its tests).
- signoff starts the runs in the order of the rows and of their corners, the locked rows first.
  The own rows are ordered longest first, so the mismatch samples and the unit decks fill the
  end of the run.

The drawn blocks and the interface will add rows, so today's rows are held to 105 minutes of
user time and 30 minutes of wall time. The levers tried, each on a copy of a deck in plain
ngspice (one thread, signoff's own .spiceinit) or with `signoff sim`, circuits of 5d5657a:

| Attempt | Deck | User time (s) | Result | Taken |
|---|---|---|---|---|
| none | same_row, tt | 122.6 | reference of the row | |
| reltol = 2e-3 | same_row, tt | 110 | 40 of 126 bits wrong: the step grew to about 150 ps through the sense event, and port B's latch resolved against a 0.47 V split at 16.8 ns | no |
| reltol = 1e-4 | same_row, tt | 250 | dout edges 93 to 144 ps earlier than at the default, so the default is late, on the safe side for read timing | no |
| method = gear | same_row, tt | 174 | edges 35 to 50 ps from the reltol = 1e-4 run | no |
| bypass = 1 | same_row, tt | 95 | one access 158 ps from the reltol = 1e-4 run against 93 ps at the default | no |
| .ic presets turned into .nodeset | retention, fs | 218 | 137 wrong bits, the preset lost (note on operating points at fs) | no |
| .ic presets turned into resistors to the rail that open at 1 ps | retention, fs | 227 against 452 | every sample within 0.3 uV of the .ic run | yes |
| the same | same_row, tt | 122.1 against 141.5 | 0 wrong bits | yes |

The tolerances therefore stay at the defaults, and the presets are resistors (note on operating
points at fs). same_row at tt still takes 6.2 Newton iterations for each of its accepted time
points. The other cuts take cycles and steps that no figure needs and own rows at corners that
no analysis makes their worst:

- power averages 16 cycles of random traffic in place of 40 (note on power, Random traffic).
- ready_sync searches 22 steps in place of 30. The span is 2 ns, so 22 steps reach 0.5 fs,
  ngspice's least breakpoint spacing at the deck's 10 ps step, and the 0.4 ps by which the
  balance point scatters at ff is a thousand times coarser.
- The Y decoder's unit deck runs at ff and at ff, -40 C, where the word line follows t1 most
  closely. tt, ss, sf and fs are a recorded run (make y-decoder-records).
- The sense rows run at ff, sf and fs and at ff, -40 C. tt and ss are a recorded run (make
  sense-records).
- retention no longer carries the wake figure, so its run ends at 67 ns instead of 75 ns, and
  wake has its own stimulus at the worst phases (note on wake-up at its worst phase).

The design review names each recorded run as the one that covers its finding.

## The clean-clone run of 862eca2, and the budget

The clean-clone `.ci/run` of commit 862eca2, with an empty HOME on eight cores and 24 GB with
four simulations at once, ended with exit status 0, all three configurations SIGNOFF PASS:

| Part | Wall (s) | User (s) |
|---|---|---|
| signoff/array.toml | 109 | 116 |
| signoff/array_crit.toml | 57 | 104 |
| signoff/tiadp10.toml | 2161 | 7829 |
| the whole of make test | 2347 | 8068 |

The least memory available during the signoff runs was 7.22 GB (2317 samples), against the
3 GB that R30 asks for. The 207 ngspice runs of tiadp10.toml summed 117.3 minutes, against 144.9
for the same rows in the run of 6bf8acc, and the user time of the whole fell from 160.1 to 134.5
minutes. It is still over the 105 minutes held for today's rows and the 120 of CI, and the
wall time of 39.1 minutes is over the 30. Not every bench followed its cut: retention fell from
1472 s over five runs to 627, the Y decoder's deck from 467 to 225, and power from 1017 to 623,
but power_toggle rose from 620 to 761 s and ready_sync from 522 to 601 s with fewer steps, on
the same decks. The same decks have moved by a fifth between CI runs on this kind of machine
before (note above), and this run was not repeated to separate the load from the cuts.

The budget below holds the 120 CPU-minutes of CI. The figures of this run are ngspice's elapsed
times summed by bench (run_costs.tcl, and the model bench's own logs), the user time of the two
array configurations, and the rest of make test by difference.

| Part | Runs | This run (min) | Budget (min) |
|---|---|---|---|
| pattern | 1 | 14.0 | 14 |
| same_row | 5 | 11.0 | 11 |
| retention and wake | 6 | 12.9 | 13 |
| power | 1 | 10.4 | 10 |
| access | 2 | 3.4 | 3 |
| model bench | 5 | 9.9 | 10 |
| snm and hold_snm_sf | 80 | 1.6 | 2 |
| arrays' configurations | 3 | 3.7 | 4 |
| faults, flow, logic benches, tests, build and signoff's own work (by difference) | | 3.6 | 4 |
| the specification's runs and the rest | | 70.5 | 71 |
| power_toggle | 1 | 12.7 | 7 |
| ready_sync | 1 | 10.0 | 6 |
| sense | 4 | 11.1 | 7 |
| collision, offset, disturb and second_edge | 8 | 18.6 | 8 |
| sleep_entry | 1 | 3.2 | 2 |
| unit_y_decoder and unit_row_decoder | 7 | 4.6 | 2 |
| mismatch slices | 90 | 3.8 | 2 |
| the own rows | | 64.0 | 34 |
| today's rows | | 134.5 | 105 |
| reserve: the drawn column tiles, the retention switch and the core (DRC, LVS and one row each) | | | 9 |
| reserve: the interface rows (setup, hold, widths and period at ss and ff) | | | 6 |
| CI | | | 120 |

ngspice's elapsed time also counts waits for memory under load, so the rest by difference is
small and holds the three faults (202 s of wall time) and the flow. The specification's runs fit
their budget. The own rows take 30 minutes more than theirs, and that is where the next cuts
must come from: power_toggle and ready_sync each cost as much as a specification row, and the
four array_crit benches of the own rows run eight simulations that each pay about 30 s of
netlist expansion and parsing (29 s of 97 s in a `signoff sim` of access at ss, 125 C). Merging those four into
one deck per corner, and a ready_sync search that starts each step from a saved state near the
edge, are the levers not yet tried. The wall time follows the user time at four runs at once
(2161 s for 7829 s of user time on tiadp10.toml). ci_cpu stays open with 134.5 minutes as its
best figure.

A second clean-clone run, of commit 655c771 (documents since 862eca2), ended with exit status 0,
all three configurations SIGNOFF PASS with the same figures, in 2289 s (38.1 minutes) of wall time
and 7920 s (132.0 minutes) of user time, with 7.19 GB least free; its 207 runs summed 116.6
minutes. A third, of commit 7fa8d16 (power_toggle also checks every cell and the writing port's
dout), ended the same way with the same figures in 2224 s (37.1 minutes) of wall time and 7546 s
(125.8 minutes) of user time, with 7.18 GB least free; its runs summed 109.6 minutes. 125.8
minutes is the best figure of ci_cpu, and the spread of the three runs (125.8 to 134.5) is the
machine's, since the decks differ only in that check.

## The kit cells extracted: the clean-clone runs of e637c70 and 364f594

From commit fb5c368 every kit cell is simulated from Magic's extraction of the kit's own layout
(note on kit-cell parasitics). The first clean-clone `.ci/run` on that view, of e637c70, took
4418 s of wall time and 15412 s (256.9 minutes) of user time for `make test`, tiadp10.toml 4110 s
and 15008 s, and its 207 runs summed 221.0 minutes, with pattern at 1401 s, ready_sync at 1437 s
and power_toggle at 1301 s. The machine was slower that day, not the decks: the same deck run
side by side, one on the kit's plain netlists and one on the extracted cells, took 224 and 231 s
for same_row at tt, 256 and 270 s for the Y decoder's deck at ff and 429 and 371 s at ff, -40 C,
so the extraction costs a few percent of a run, and plain same_row at tt took 224 s there
against 142 s in the CI of 862eca2. The extraction of the 38 kit cells adds about 27 s of user
time to each signoff process.

The clean-clone run of 364f594 (documents only since the circuits and benches of 484ae76), with
an empty HOME on eight cores and 24 GB with four simulations at once, ended with exit status 0,
the two array configurations SIGNOFF PASS and tiadp10.toml SIGNOFF OPEN with power_toggle and
second_edge missed as listed:

| Part | Wall (s) | User (s) |
|---|---|---|
| signoff/array.toml | 115 | 122 |
| signoff/array_crit.toml | 65 | 125 |
| signoff/tiadp10.toml | 2388 | 8574 |
| the whole of make test | 2588 | 8841 |

The least memory available during the signoff runs was 7.25 GB (2556 samples). The 207 ngspice
runs summed 129.9 minutes, against 117.3 in the CI of 862eca2 on the plain netlists; the rise
is mostly ready_sync (601 to 849 s), sense (665 to 825 s) and the Y decoder's deck (225 to
284 s), while pattern and the model bench fell a little. Each side is one run, and the same
decks have moved by a fifth between runs, so the split of the rise between the view and the load
is not known. The budget as above, with this run's figures:

| Part | Runs | This run (min) | Budget (min) |
|---|---|---|---|
| pattern | 1 | 13.6 | 14 |
| same_row | 5 | 12.4 | 11 |
| retention and wake | 6 | 13.0 | 13 |
| power | 1 | 10.7 | 10 |
| access | 2 | 3.8 | 3 |
| model bench | 5 | 9.1 | 10 |
| snm and hold_snm_sf | 80 | 1.6 | 2 |
| arrays' configurations | 3 | 4.1 | 4 |
| faults, flow, logic benches, tests, build and signoff's own work (by difference) | | 4.3 | 4 |
| the specification's runs and the rest | | 72.5 | 71 |
| power_toggle | 1 | 13.5 | 7 |
| ready_sync | 1 | 14.1 | 6 |
| sense | 4 | 13.8 | 7 |
| collision, offset, disturb and second_edge | 8 | 20.3 | 8 |
| sleep_entry | 1 | 3.8 | 2 |
| unit_y_decoder and unit_row_decoder | 7 | 5.6 | 2 |
| mismatch slices | 90 | 3.8 | 2 |
| the own rows | | 74.8 | 34 |
| today's rows | | 147.3 | 105 |

147.3 minutes is over the 120 of CI and the 105 held for today's rows, and 43.1 minutes of wall
time over the 30, so ci_cpu stays open with the figures of this run. The levers named above,
one array_crit deck per corner for the own rows and a ready_sync search from a saved state, are
still untried.
