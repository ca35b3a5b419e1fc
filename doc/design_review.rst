Design review
=============

The plan was reviewed before design work by reading and hand calculation, and a second
reading of the plan and the specification added two cases. Runs of the first landing gave
R13 to R16, and the read path that answers R13 was reviewed by reading before it was built,
which gave R17 to R19. Runs of the drawn macro on copies of its decks, with more probes and
other patterns, gave R20 to R23. A review of the views and of CI's cost gave R24 to R37, of
which R24, R29, R30 and R35 are answered below and the others are not built yet, and a run of
the macro with the kit cells extracted gave R38. Each finding below is written as its failing
case, with the fix that the design carries and the run that covers it.
A run named here is in CI unless the table says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Clocked sequencer flip-flops and running port clocks draw more than the retention
       current limit at ff, 1.98 V, 125 C.
     - serious
     - The sequencer clock passes one kit clock-gate cell, closed in RETAIN while sleep_req
       is high. Each port clock is blocked by retain at the macro input.
     - retention at ff, with clk and both port clocks at 100 MHz and en high
   * - R2
     - array_crit holds too few latches on vdda to show the array leakage and the rail load.
     - serious
     - Retention and wake run on the full array, with stored data set through the operating point.
     - retention (every corner), wake (ss)
   * - R3
     - A short run ends long before the array rail droops to its clamped level.
     - serious
     - Both benches start from the DC operating point with the sequencer in RETAIN and the
       header off, and print the rail level they start from (vdda_retain_v).
     - retention, wake
   * - R4
     - Both ports switch onto the same word after a long dwell, or one port's Y line
       switches onto a cell that the other port is reading, and the shared charge of the
       internal nodes upsets unaccessed cells.
     - serious
     - Internal nodes are minimum devices with short straps. same_row stores opposite data in
       the two words of every row and runs both disturb steps.
     - disturb at sf and fs, from internal nodes preset at their worst level by .ic in
       place of the dwell, and disturb_mismatch at sf (30 samples on a row-15 slice)
   * - R5
     - The writing port couples into the reading port's bit-lines at ss, -40 C.
     - serious
     - vss shields between the port pairs and the Y lines, line-to-line coupling in the tile's
       wire loads, and a sweep of the clkb offset against clka.
     - same_row (offset 0) at every corner, offset (-2, -1, +1 and +2 ns) at ss and fs, and
       sense (0.4 to 1.0 ns in 0.1 ns steps, and the end of the write) at every corner
   * - R6
     - The full-array runs overrun the CPU time of CI.
     - serious
     - Pattern runs both ports at once over 32 cycles, power runs ten cycles from preset data,
       retention and wake start from the settled rail, and decks use KLU.
     - the CPU time of each bench from a whole signoff run, in the README
   * - R7
     - The model sums delays that do not set read clock-to-Q.
     - serious
     - Clock-to-Q is modelled from the measured delay to sae (through t1 and the dummy word
       line, R13) plus sense and output times, each from a block run at the corner.
     - model_tcq at every corner: the model within 2.8% of a read of the extracted array_crit
   * - R8
     - Accesses issued while ready falls at sleep entry are lost or half done.
     - serious
     - A port takes an edge only when en and ready are high at the edge and the port is idle,
       through a kit clock-gate cell, so an access is done whole or not at all.
     - sleep_entry at tt: writes of both ports at eight phases around the ready fall, each
       word checked to hold its old or its new value whole, every other cell unchanged
   * - R9
     - A second clock edge during an access moves the word line to another row.
     - minor
     - The port ignores clock edges from the start of an access until its bit-lines are
       restored, and its registers hold.
     - second_edge at ss and ff: a second clka edge 1.4 ns after a write's edge carrying
       another row and word, with every other cell unchanged; with the kit cells extracted it
       lands before the lockout at ss, so the row is open in signoff/pending
   * - R10
     - The kit's sf and fs sections are the reverse of the plan's first reading.
     - minor
     - fs runs at 1.62 V and -40 C and sf at 1.62 V and 125 C. Write margin and the chain taps
       are sized at fs and ss.
     - same_row at every corner. The access run at fs, 125 C outside CI has not been made.
   * - R11
     - A wake request made during DRAIN is ignored, so the header turns off and the first read
       comes about 55 ns after the request at ss.
     - serious
     - DRAIN returns to ACTIVE at the next clk edge when sleep_req is low, with the header
       still on.
     - the sequencer testbench (wake request in the first and in the last DRAIN cycle, one
       edge to ready), and sleep_entry on transistors (ready high again one cycle later)
   * - R12
     - The collision behaviour for one word (a write completes against the other port's
       read, two reads of one word are both correct) is never simulated on transistors.
     - serious
     - same_row writes one word from one port while the other reads it, with both writing
       ports, both data values in every bit and the clock offset swept, and reads one word from
       both ports at once. A wrong stored bit or a wrong read of a defined result is an error.
     - collision at fs and ss, and collision_mismatch at fs (30 samples on a column slice)
   * - R13
     - At ss, 1.62 V, -40 C the word line reaches the farthest row 0.7 ns after tap t1, so the
       sense amplifier fires on about 80 mV, still tied to the bit-lines through isolation
       devices gated by sae itself, after the bit-lines floated unequal from the clock edge.
     - serious
     - A dummy word line per port, started from t1, sets t2. Precharge, write driver and word
       line switch at t1, and the sense amplifier's tail fires two stages behind its
       isolation (the read path design note).
     - sense at every corner (split and resolved values with the other port writing beside
       the read at ten clock offsets, and a glitch edge at the fall of t3), same_row at
       every corner, wake at ss, and sense_mismatch at ss (30 samples on a column slice)
   * - R14
     - Stimulus times printed with four digits merge the points of an edge past 100 ns.
     - serious
     - Times printed to the femtosecond, and the generator fails on a time point that does
       not increase.
     - the generator test in make test, with a pulse at 1500 ns
   * - R15
     - Eight full-array runs at once pass the memory of the machine, and the dwell of
       same_row costs most of its CPU time.
     - serious
     - signoff runs five simulations at once, the dwell end state is set by .ic, benches whose
       subject is not reset start in ACTIVE, and same_row is split into its row and own rows.
     - the cost report after each signoff run in CI, with the time and peak memory of
       every run
   * - R16
     - Retention current at ff, 1.98 V, 125 C is twice the limit, drawn by the periphery.
     - serious
     - The periphery's share was split by block. Every hand-written PMOS that holds off the
       full supply in retention (word-line, Y and predecode drivers, sense-amplifier pull-ups,
       the write driver's data inverter) is high Vt, about 1.5 times as wide.
     - retention at every corner, retention_current at ff
   * - R17
     - The other port's write in the same row couples about 25 mV per edge into the reading
       port's bit-lines, and two edges can fall in one development window when clka lags
       clkb by 0.6 to 0.95 ns.
     - serious
     - The development time is sized for 50 mV of coupling on top of twice the sense
       amplifier's 3-sigma offset, and the short read bench carries the aggressor pair and Y line.
     - sense at every corner, offset
   * - R18
     - With the dummy word line driven by wlen, t3 feeds back through wlen and falls again
       while t1 is high, so the word line, precharge release and write enable pulse once more
       and the edge lockout reopens early.
     - serious
     - The dummy row falls only with t1, so t3 cannot fall before t1.
     - sense, second_edge
   * - R19
     - The pair's internal nodes left in the opposite polarity cannot set the read's worst
       start, because the Y line restores them before the word line reaches the pair. This
       holds only while the selected Y line is settled (above 90% of vdd, the port's other Y
       line below 10%) before the word line of the accessed row reaches 50% of vdd at the
       farthest pair, where the X devices start to conduct. With the extracted Y lines the
       selected line settles after t1 at every corner, so the rule cannot be kept against t1.
     - minor
     - The development time is sized from the split printed by the read bench, and the
       opposite preset stays as a disturb check. The settling rule is held against the word
       line with at least 0.1 ns of lead, for the mismatch between the Y path and the
       word-line path, the Y-line resistance that the extraction leaves out, and supply droop
       under the Y drivers.
     - sense, disturb, and unit_y_decoder with the real port timing, row decoder and
       extracted word-line and Y-line loads at ff, where the word line follows t1 most
       closely (y_line_margin, y_line_hold), and at ff with -40 C (y_line_margin_ff_cold).
       unit_y_decoder at tt, ss, sf and fs is a recorded run outside CI (make
       y-decoder-records)
   * - R20
     - Port B reads 0 and then writes 1 into the same word. The isolation devices stay on
       through a write, the written bit-line drags a sense node down, and at ff, 1.98 V,
       125 C the sense output sets the output latch, so doutb shows the written 1.
     - serious
     - The output latches take the sense outputs only while sae_q (a copy of sae from its own
       gate) is high, so a write cannot set them (note on dout in the port's own write).
     - sense at ff, sf and fs (doutb within a quarter of vdd of 0 through the write), with tt
       and ss a recorded run outside CI (make sense-records), same_row at every corner (the
       writing port's eight dout bits as levels through each write)
   * - R21
     - ready comes from the sequencer's clock and went straight into each port's take gate, so
       ready falling at the gate latch's balance point, about 0.15 ns before the clka edge at
       tt, made gclk 229 ps late and sampled address and data late.
     - minor
     - Each port samples ready with a kit dfrtp_1 on the rising edge of its blocked clock, reset
       while rst_n is low or retain is high, and takes an access only if ready was high at its
       previous edge. The first access after ready rises comes at the second port edge, and a
       master that samples ready itself waits one more edge (note on ready sampled into each port clock).
     - ready_sync at ss (ready's fall searched onto the synchroniser's balance point in
       22 steps, to 0.5 fs, the brackets, and ready 0.15 ns before the edge, with every gclk whole or absent and
       within 20 ps of its normal delay), wake at ss, sleep_entry at tt. ready_sync at ff and tt
       are recorded runs outside CI (make ready-sync-records).
   * - R22
     - The power row printed 1.416 mW from ten cycles of one seeded draw, a figure that moves by
       about 5% with the draw, while a legal pattern with every address, din and dout bit
       toggling and each port's Y lines switching on every access printed 1.49 to 1.50 mW.
     - serious
     - The power row averages 16 cycles of random traffic, and one cycle scatters by 3%, so
       the mean lies within 1.5% at two sigma. The
       costliest pattern found (din and dout toggling every bit, every write flipping the cells
       of its word, seven words in turn, Y lines switching on every access, clkb 1.8 ns behind
       clka, the worst of a sweep of offsets) is a row of its own, with its reads checked. The
       power was split by block on a copy of the top level with a supply branch per block class.
       The dummy row's start line no longer copies the wlen load, and the Y driver went from
       80 to 40 um PMOS and 22 to 16 um NMOS with its NAND3 scaled to match (note on power).
     - power (16 cycles) and power_toggle with power_toggle_reads at tt, y_line_margin at every
       corner for the narrower driver. With the kit cells extracted power_toggle prints
       1.6125 mW and is open in signoff/pending. Outside CI: make power-seeds (a second seed and 60
       cycles), make power-split and make power-toggle-cases (port B writing, five other clock
       offsets, the pattern of two words, the flip pattern of three words), with figures in the
       note on power
   * - R23
     - The sum of ngspice's elapsed times that CI printed (271.7 minutes) follows the load of
       the machine more than the design, and three runs at once left the cores idle.
     - serious
     - signoff runs as many simulations at once as the cores and the memory allow (R30), the
       macro's runs use noopiter, and CI prints the wall and user time of each
       configuration and of the whole of make test beside the sum.
     - the times printed by every CI run (note on CI cost)
   * - R24
     - The sense bench at ff, 1.98 V, -40 C printed a tail margin of 6.7 ps, the time from sae
       at vdd - 0.45 V to the tail gate at 0.45 V. Reads were right, but the isolation devices
       were barely off when the tail fired, and no row watched that crossing.
     - moderate
     - The margin is taken at the devices' own thresholds, from the isolation PMOS turning off
       (sae one threshold below the higher bit-line) to the tail NMOS turning on (fire at its vth),
       least over every read of the bench, with each vth printed from the run's operating
       point. The tail's first pull-down is 0.5 um long, so fire trips later on the sae rise
       (note on the read path, Sense amplifier).
     - sense_tail_margin at every corner and sense_tail_margin_ff_cold at ff with -40 C
       (sense bench)
   * - R29
     - The wake bench ran one phase of sleep_req against clk and of the port clocks against
       ready and gave 43.57 ns at ss, 1.62 V, -40 C. The worst phase was estimated at about
       44.95 ns and not simulated.
     - moderate
     - Two searches at ss place each phase 10 ps to the worst side of its latch's balance
       point, and the wake bench has its own stimulus at both, with require lines that refuse
       a run whose phases did not land (note on wake-up at its worst phase).
     - wake at ss (extracted full array). The searches are recorded runs outside CI (make
       wake-phases).
   * - R30
     - CI ran five full-array simulations of 4.2 GB at once on 24 GB with no swap. One more 4 GB
       simulation on the machine made the kernel kill pattern_tt (exit -9), so the row gave no
       value and the verdict was SIGNOFF FAIL.
     - moderate
     - make signoff starts as many runs at once as leave 3 GB free with 4.2 GB a run and 1 GB
       for the system (four on 8 cores and 24 GB), samples the available memory every second
       through the runs and prints the least, and the own rows are ordered longest first
       (note on CI cost).
     - the memory and the runs at once that every CI run prints: 7.25 GB least free with four
       runs at once in the clean-clone CI of 364f594
   * - R35
     - The specification's own runs took about 99 CPU-minutes at the cost of 5d5657a, leaving
       no room in CI's 120 for the own rows, the drawn blocks' configurations or the
       interface rows.
     - serious
     - Presets through resistors that open at 1 ps in place of .ic, power at 16 cycles,
       ready_sync at 22 steps, the Y-decoder and sense rows at the corners that bound them with
       the others as recorded runs, and retention without the wake cycles. Tolerances, gear and
       bypass were tried and not taken. A bench-by-bench budget with a reserve of 15 minutes
       for the drawn blocks and the interface is in the note on CI cost.
     - the times printed by every CI run; the clean-clone CI of 364f594, with the kit cells
       extracted, took 147.3 CPU-minutes and 43.1 minutes of wall time, over the budget, so
       ci_cpu is open in signoff/pending
   * - R38
     - Kit cells simulated without junction areas or wiring, so the model's tt defaults read
       22.9% fast.
     - serious
     - Every kit cell from Magic's extraction of its layout, with the defaults remade.
     - model_tcq_defaults at tt, model_tcq at every corner
