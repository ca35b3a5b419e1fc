# Stimulus times lost their precision past 100 ns

The bench generator printed PWL times with four significant digits. From 100 ns on, the
two points of a 50 ps edge fell on one printed time, and past 1 us the points were 1 ns
apart. ngspice only warned ("non-increasing PWL time points", 90 times in pattern) and
switched the pins off plan.

We now print every time to the femtosecond (six decimals in ns), and the generator fails
on any PWL point that does not come after the one before it. Its test (tests/bench)
builds a pulse at 1500 ns, edges 10 fs apart at 1234 ns, and a change that starts exactly
where the previous edge ends, which must fail.

The same test found that the generator demanded two edge times between changes, not one,
so a repeated time point could never reach the new check. It now rejects only a change
inside the previous edge.
