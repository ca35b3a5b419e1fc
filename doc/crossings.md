# Crossings

Each block's shortest bench is run once, outside CI, where the supply and temperature ranges
cross: slow and cold, fast and hot at low supply, sf hot and fs cold at 1.62 V, and slow and
hot. `make crossings` runs them with `signoff sim` on the schematic, without mismatch. Every
result is recorded here, failures too.

| Bench | ss, 1.62 V, -40 C | ff, 1.62 V, 125 C | sf, 1.62 V, 125 C | fs, 1.62 V, -40 C | ss, 1.62 V, 125 C |
|---|---|---|---|---|---|
| snm (hsnm_mv) | 675.4 | 606.4 | 592.6 | 708.5 | 645.7 |
| sense (split_mv) | 603.1 | 526.5 | 589.3 | 474.2 | 439.4 |
| sense (errors) | 0 | 0 | 0 | 0 | 0 |
| unit_row_decoder (errors) | 0 | 0 | 0 | 0 | 0 |
| unit_row_decoder (margin_ns) | 0.531 | 0.662 | 0.623 | 0.625 | 0.514 |
| access (tcq_ns, worst) | 3.935 | 2.726 | 3.421 | 3.120 | 3.774 |
| access (twrite_ns, worst) | 2.831 | 1.949 | 2.404 | 2.407 | 2.812 |

Every block works at every crossing, so no new own row came from them. The access rows of the
specification carry `at = {temp = [-40, 125]}`, so each access crossing except the last ran at
both temperature ends and the table gives the worse of the two: the slow corner's read is
slowest cold (3.935 ns) and its write slowest hot (2.831 ns). The last column's access run
was made on its own at 125 C and gave 3.774 ns, where the first column's run gave 3.728 ns at
125 C. Between the two runs the stimulus began to preset both ports' output latches (see the
note on operating points at fs), and the clean-clone CI run after that change also gave
3.774 ns at 125 C, so the 46 ps came with the preset. We have not traced how.

These runs were made with `make crossings CROSSING_BENCHES="sense unit_row_decoder access"`
on the schematic, one `signoff sim` per crossing, while the mismatch slices were being built.

The sense rows were run again with `make crossings CROSSING_BENCHES=sense` at commit cdf1a34,
after the write driver came to drive the line left high, the Y decoder was sized for the drawn
Y lines and the sense bench took the extracted wiring of the drawn array. The table gives those
figures. The earlier run on the estimated wiring gave 971.1, 797.7, 855.7, 790.7 and 681.1 mV,
so the heavier, more strongly coupled lines take 31 to 40% off the split, which stays above
four times the 104 mV required. The access rows are from the earlier design and were not run
again.

The lowest nominal hold SNM is at sf, 1.62 V, 125 C, so the own mismatch row hold_snm_sf
runs its 30 samples there.
