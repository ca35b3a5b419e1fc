# Crossings

Each block's shortest bench is run once, outside CI, where the supply and temperature ranges
cross: slow and cold, fast and hot at low supply, sf hot and fs cold at 1.62 V, and slow and
hot. `make crossings` runs them with `signoff sim` on the schematic, without mismatch. Every
result is recorded here, failures too. Every run below simulated the kit cells from the kit's
plain SPICE library, without junction areas or wiring, and was not repeated with the cells'
extracted layouts (note on kit-cell parasitics), which lengthen the read at tt by a quarter.

| Bench | ss, 1.62 V, -40 C | ff, 1.62 V, 125 C | sf, 1.62 V, 125 C | fs, 1.62 V, -40 C | ss, 1.62 V, 125 C |
|---|---|---|---|---|---|
| snm (hsnm_mv) | 675.4 | 606.4 | 592.6 | 708.5 | 645.7 |
| sense (split_mv) | 603.1 | 526.5 | 589.3 | 474.2 | 439.4 |
| sense (errors) | 0 | 0 | 0 | 0 | 0 |
| unit_row_decoder (errors) | 0 | 0 | 0 | 0 | 0 |
| unit_row_decoder (margin_ns) | 0.531 | 0.662 | 0.623 | 0.625 | 0.514 |
| access (tcq_ns, worst) | 3.750 | 2.636 | 3.254 | 3.066 | 3.634 |
| access (twrite_ns, worst) | 3.223 | 2.228 | 2.722 | 2.841 | 3.223 |

Every block works at every crossing, so no new own row came from them. The access rows of the
specification carry `at = {temp = [-40, 125]}`, so each access crossing ran at both temperature
ends and the table gives the worse of the two. The access rows were run again with `make
crossings CROSSING_BENCHES=access` on the circuits of commit e15b7ee (output latches gated by
sae, ready synchroniser, dummy start line without the wlen copy, 48 um Y drivers), extracted
array_crit, 1638 s of user time for the ten runs:

| Crossing | tcq_ns at -40 C | tcq_ns at 125 C | twrite_ns at -40 C | twrite_ns at 125 C |
|---|---|---|---|---|
| ss, 1.62 V | 3.750 | 3.634 | 3.165 | 3.223 |
| ff, 1.62 V | 2.636 | 2.590 | 2.130 | 2.228 |
| sf, 1.62 V | 3.254 | 2.922 | 2.722 | 2.506 |
| fs, 1.62 V | 2.924 | 3.066 | 2.561 | 2.841 |

The last column of the first table is the ss run at 125 C, which the crossings target runs on
its own as well (3.634 and 3.223 ns, the same as the ss run's 125 C end). Against the earlier
design (3.935, 2.726, 3.421, 3.120 and 3.774 ns read; 2.831, 1.949, 2.404, 2.407 and 2.812 ns
write, on the schematic arrays before the write driver and Y decoder changes), reads are 0.09
to 0.19 ns faster and writes 0.30 to 0.44 ns slower. At ss, -40 C the read was 3.895 ns on the
circuits after the output latch change and 3.750 ns here, which fits the 0.11 ns that the
dummy start-line cut took off sae at tt (note on power); the cut was not measured at ss. The write was already 3.11 ns at ss, -40 C in
the clean-clone CI run of commit a9c6041 on the extracted arrays, so most of the write change
came before these runs; we did not split it by cause. Each figure stays within the
specification's 5 ns (read) and 4 ns (write).

These runs were made with `make crossings CROSSING_BENCHES="sense unit_row_decoder access"`
on the schematic, one `signoff sim` per crossing, while the mismatch slices were being built.

The sense rows were run again with `make crossings CROSSING_BENCHES=sense` at commit cdf1a34,
after the write driver came to drive the line left high, the Y decoder was sized for the drawn
Y lines and the sense bench took the extracted wiring of the drawn array. The table gives those
figures. The earlier run on the estimated wiring gave 971.1, 797.7, 855.7, 790.7 and 681.1 mV,
so the heavier, more strongly coupled lines take 31 to 40% off the split, which stays above
four times the 104 mV required. The snm, sense and unit_row_decoder rows were not run again
after the later changes.

The lowest nominal hold SNM is at sf, 1.62 V, 125 C, so the own mismatch row hold_snm_sf
runs its 30 samples there.
