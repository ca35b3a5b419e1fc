# Datasheet curves

The datasheet's curves come from recorded runs outside CI. `make datasheet-runs` runs each point
as its own `signoff sim` into build/datasheet/NAME/, with its log in build/datasheet/NAME.log and
the time report of `/usr/bin/time` in NAME.time, and then writes build/datasheet/runs.tsv with
every run's figures, state, costs and commit. `make datasheet-plots` reads that table and the
runs' saved vectors and draws the PNGs in doc/plots/ with gnuplot (Debian's gnuplot-nox, which
we installed with apt-get for this). Each PNG names its bench, corner and conditions in its title
or footnote.

The access, retention and wake runs simulate the extracted arrays (array_crit for access, the
full array for retention and wake) with every other block from its schematic. The snm bench is a
schematic cell alone, so its plot says so. Every run below simulated the kit cells from the kit's
plain SPICE library, without junction areas or wiring, and was not repeated with the cells'
extracted layouts (note on kit-cell parasitics).

At most two full-array runs and four runs in all go at once, because a full-array run peaks at
about 4.1 GB and the machine is shared. `make datasheet-runs DATASHEET_RUNS='access_tt_*'` reruns
some points by name, and `tclsh scripts/datasheet_runs.tcl build/datasheet -table` rewrites the
table alone.

## Read clock-to-Q

The access bench at ss (the corner of read_cq) and at tt, at 1.62, 1.80 and 1.98 V and at -40, 25
and 125 C (doc/plots/access_tcq_ss.png and access_tcq_tt.png). Every run passed its 32 checks
of read data and written cells. Times are in ns.

| Corner | Supply | tcq at -40 C | tcq at 25 C | tcq at 125 C | twrite at -40 C | twrite at 25 C | twrite at 125 C |
|---|---|---|---|---|---|---|---|
| ss | 1.62 V | 3.733 | 3.664 | 3.669 | 3.135 | 3.163 | 3.220 |
| ss | 1.80 V | 2.820 | 2.900 | 2.999 | 2.404 | 2.479 | 2.639 |
| ss | 1.98 V | 2.266 | 2.392 | 2.570 | 1.926 | 2.086 | 2.295 |
| tt | 1.62 V | 3.009 | 3.017 | 2.941 | 2.576 | 2.582 | 2.594 |
| tt | 1.80 V | 2.324 | 2.385 | 2.459 | 1.965 | 2.035 | 2.177 |
| tt | 1.98 V | 1.972 | 2.073 | 2.187 | 1.653 | 1.760 | 1.904 |

The ss ends at 1.62 V agree with the read_cq and write_time figures in the README (3.733 and
3.669 ns read, 3.135 and 3.220 ns write). At ss and 1.62 V the read is slowest cold, and at tt
and 1.62 V it moves by less than 0.08 ns over the range. At 1.80 and 1.98 V it is slowest hot at
both corners. The worst read of the set stays 1.27 ns inside the 5 ns limit.

## Butterfly curves

The snm bench at sf, 1.62 V, 125 C with the nominal cell (`--samples 0`), both word lines on, the
bit-lines precharged and both Y lines off (doc/plots/snm_butterfly_sf.png). Half A is drawn as
it was swept and half B mirrored, with the largest square of each lobe dashed. Both lobes give
592.57 mV, which is the hold SNM, because the two halves are the same circuit without mismatch.
That matches the 592.6 mV of the sf crossing in doc/crossings.md.

## Retention current

The retention bench at ff, 1.98 V and at tt, 1.80 V, at -40, 25, 85 and 125 C
(doc/plots/retention_iddq.png, the 20 uA limit dashed). Each run passed all 272 checks, every
cell after wake-up and the dout bits of the first reads.

| Corner | Temperature | iddq_ua (uA) | vdda_retain_v (V) |
|---|---|---|---|
| ff, 1.98 V | -40 C | 0.0374 | 1.580 |
| ff, 1.98 V | 25 C | 0.4397 | 1.669 |
| ff, 1.98 V | 85 C | 1.0771 | 1.632 |
| ff, 1.98 V | 125 C | 2.8722 | 1.616 |
| tt, 1.80 V | -40 C | 0.5165 | 1.346 |
| tt, 1.80 V | 25 C | 0.9851 | 1.528 |
| tt, 1.80 V | 85 C | 1.0039 | 1.518 |
| tt, 1.80 V | 125 C | 1.3016 | 1.490 |

The ff run at 125 C repeats the row (2.87 uA in the README). Below 85 C the tt curve lies above the
ff curve. The figure is the mean supply current over two clock periods with every clock running
and both ports enabled, so it holds the charge drawn at the clock and input edges as well as
leakage. Where leakage is small that charge sets the figure. We did not split the two parts.

## Wake-up waveform

The CI wake bench saves sleep_req, vdda, ready and the dout bits, but not clka. The record copy
benches/records/wake_wave.sp (configuration benches/records/datasheet.toml) runs the same deck
and stimulus and also writes sleep_req, vdda, ready, clka and douta1 at every time point to
wave.txt. The plot (doc/plots/wake_ss.png) is from that run at ss, 1.62 V, -40 C.

| Figure | Value |
|---|---|
| twake_ns | 43.575 |
| vdda_retain_v | 1.122 V |
| errors | 0 of 16 |

This is the wake_up row's 43.57 ns. The dashed lines mark sleep_req at half the supply and the
last douta bit settled, as the twake_ns figure measures them.

## Runs and their cost

All 28 runs gave their figures, and none failed. The whole `make datasheet-runs` took 27.0 minutes
of wall time (03:57:29 to 04:24:32 on the machine's clock) and 89.3 minutes of user time in all:
39.0 for access, 45.2 for retention, 5.0 for wake and 0.04 for snm. Wall and user time come from
`/usr/bin/time` around each `signoff sim`, so they include signoff's own work and the post
script, because this ngspice prints no CPU time in its rusage report. Peak memory is the largest
resident size that the same report gives. ngspice's own maximum program size was 4136 MB for the
full array, 3448 MB for array_crit and 37 MB for the cell.

| Run | Commit | Wall (s) | User (s) | Peak (MB) |
|---|---|---|---|---|
| retention_ff_1v98_n40c | 083d892+changes | 1274 | 1253 | 4123 |
| retention_ff_1v98_25c | 083d892+changes | 239 | 231 | 4127 |
| retention_ff_1v98_85c | 083d892+changes | 195 | 191 | 4126 |
| retention_ff_1v98_125c | d7aaffa+changes | 225 | 219 | 4126 |
| wake_ss_1v62_n40c | d7aaffa+changes | 316 | 303 | 4122 |
| retention_tt_1v80_n40c | 3944b6c+changes | 265 | 256 | 4126 |
| retention_tt_1v80_25c | 0a5d22c | 200 | 197 | 4127 |
| retention_tt_1v80_85c | 0a5d22c | 189 | 186 | 4126 |
| retention_tt_1v80_125c | 0a5d22c | 183 | 180 | 4126 |
| access_ss_1v62_n40c | 083d892+changes | 127 | 120 | 3439 |
| access_ss_1v62_25c | 083d892+changes | 138 | 132 | 3439 |
| access_ss_1v62_125c | 083d892+changes | 126 | 123 | 3439 |
| access_ss_1v80_n40c | 083d892+changes | 150 | 143 | 3439 |
| access_ss_1v80_25c | 083d892+changes | 108 | 103 | 3439 |
| access_ss_1v80_125c | 083d892+changes | 114 | 108 | 3439 |
| access_ss_1v98_n40c | 083d892+changes | 174 | 169 | 3438 |
| access_ss_1v98_25c | 083d892+changes | 116 | 110 | 3439 |
| access_ss_1v98_125c | d7aaffa+changes | 109 | 104 | 3439 |
| access_tt_1v62_n40c | d7aaffa+changes | 173 | 168 | 3438 |
| access_tt_1v62_25c | d7aaffa+changes | 106 | 104 | 3439 |
| access_tt_1v62_125c | d7aaffa+changes | 95 | 90 | 3438 |
| access_tt_1v80_n40c | d7aaffa+changes | 242 | 229 | 3437 |
| access_tt_1v80_25c | 40a7c29+changes | 116 | 111 | 3434 |
| access_tt_1v80_125c | 40a7c29+changes | 151 | 135 | 3438 |
| access_tt_1v98_n40c | 3944b6c+changes | 190 | 182 | 3438 |
| access_tt_1v98_25c | bfd6965+changes | 115 | 112 | 3439 |
| access_tt_1v98_125c | 0a5d22c | 103 | 100 | 3438 |
| snm_sf_1v62_125c | 0a5d22c | 3 | 3 | 102 |

The retention run at ff, -40 C spent about 1100 s of its 1264 s in the operating point's dynamic
gmin stepping, against 50 to 120 s at the other retention points. This is the same cold
operating point that the note on CI cost describes at fs.

## Commits

The commit is HEAD when each run started. Others committed while the runs went on, so they span
083d892 to 0a5d22c. Those commits brought the timed model and its benches, the sequencer flow
and tests, Makefile targets, a note, the model_ref stimulus in scripts/gen_bench.tcl and the
model and sequencer benches in signoff/tiadp10.toml. None touched a circuit, the layout, a deck
of these runs or the stimulus of access and retention. "+changes" marks runs that started while
the tree held those edits to scripts/gen_bench.tcl and signoff/tiadp10.toml uncommitted. The access and retention stimuli that every run used
were written once at the start, and they are byte for byte those of 083d892's generator.
