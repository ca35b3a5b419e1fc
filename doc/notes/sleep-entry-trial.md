# The fourth sleep-entry trial ended before its edge

sleep_entry gave one error at tt: ready was still low 15 ns after the wake request of the
fourth DRAIN trial. The sequencer was not at fault. The run ended 5 ns after the last trial,
and the bench drew only clock edges whose high phase fits in the run, so the edge that
returns DRAIN to ACTIVE was never applied.

The run now ends 17 ns after the last trial's edge, which holds the edge at 10 ns. With it,
sleep_entry gives 0 errors of 196 checks at tt (`signoff sim`, schematic).
