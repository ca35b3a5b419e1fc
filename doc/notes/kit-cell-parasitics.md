# Kit cells simulated without their parasitics

Every bench, and every block run of the model bench, took the kit's standard cells (the gates,
flip-flops, clock gates and buffers of port_ctrl, the sequencer's netlist and the bench drivers
and loads) from the kit's SPICE library, sky130_fd_sc_hd.spice. That library gives each
transistor's width and length and nothing else: no source and drain areas or perimeters, so no
junction capacitance, and none of the cell's own wiring. Our hand-written blocks carry their
junction areas, but on the chip the kit cells are the kit's layouts. With the cells extracted,
the model bench's reference read at tt took 3.018 ns, against 2.423 ns with the plain netlists
in the CI of 862eca2, and the model with its tt defaults read 2.328 ns, 22.9% fast.

CI still passed, because the model bench's block runs and its reference read both used the
plain netlists, so model_tcq compared two runs with the same error.

## Cause

signoff, in a configuration of kind models, simulates a kit cell from the kit's SPICE unless
the cell's entry asks for its layout. No entry asked. port_ctrl was also a listed cell, and a
listed block hides the layouts of the cells inside it, so its 63 kit cells could not have been
extracted even with entries of their own.

## Fix

- signoff/tiadp10.toml gives each of the 38 kit cells that the project uses an entry with
  parasitics = "c". signoff then simulates Magic's extraction of the kit's own layout of the
  cell, with the junction areas of every device and the wiring capacitance of the cell, in
  place of the kit's SPICE. The extraction of all 38 cells takes about 5 s of wall time and
  27 s of user time in each signoff process. Device counts equal the kit's netlists.
- port_ctrl is no longer a listed cell. Every deck that uses it includes spice/port_ctrl.spice.
- scripts/check_kit_views.tcl fails `make test` when a netlist, deck or the stimulus generator
  names a kit cell without such an entry, and the model bench fails when a kit cell of its decks
  is missing from signoff's netlist. Both used to fall back to the kit's SPICE silently.
- Initial conditions and presets on kit flip-flop nodes use the extracted names, which drop the
  '#' of the kit's netlist (a_1108_47 for a_1108_47#). A preset resistor on a name that is not
  in the netlist makes a new floating node and no warning. The first model run after the change
  showed it as a read that never came, because the ready copies were not preset.
- The model's defaults are the tt terms of the model bench on the extracted view, and the row
  model_tcq_defaults holds the model with those defaults, no term given, to the reference read
  at tt within 15%.
- The wake bench's phases were searched again on the extracted view (note on wake-up at its
  worst phase).

## Runs

All at tt unless named, `signoff sim` on the work tree, one bench at one corner, with the
extracted arrays and every other block from its schematic.

| Run | Kit's plain netlists | Kit cells extracted |
|---|---|---|
| model, tt: T_CLK, T_SAE, T_SENSE, T_OUT (ns) | 0.514, 1.194, 0.210, 0.410 (the former defaults) | 0.784, 1.434, 0.249, 0.498 |
| model, tt: T_WL, T_WL_OFF, T_IDLE, T_FLIP (ns) | 0.855, 1.609, 2.769, 0.341 (the former defaults) | 1.086, 1.940, 3.376, 0.285 |
| model, tt: reference read, model_tcq, model with its former defaults | 2.423 ns, 1.91%, 2.328 ns | 3.018 ns, 1.72%, 2.328 ns |
| access, tt, -40 and 125 C: read, write (ns) | | 3.025 and 3.066, 2.415 and 2.569 |
| power_toggle, tt (mW) | 1.4180 | 1.6125, 0 of 392 wrong |
| sense, ff and ff at -40 C: split (mV), tail margin (ps) | 432 at ff, 54.9 and 82.0 | 517 and 594, 59.7 and 84.1 |
| unit_y_decoder, ff and ff at -40 C: lead (ns) | 0.249, 0.177 | 0.345, 0.273 |
| ready_sync, ss: wrong runs, late (ps) | 0 of 25, 2.38 | 0 of 25, 3.13 |
| unit_row_decoder: margin at tt, ss, ff, sf, fs (ns) | 0.531 at ss | 0.669, 0.512, 0.722, 0.614, 0.611 |
| wake, ss, at each view's worst phases (ns) | 44.83 | 46.41 |
| same_row, tt: wrong bits, ngspice elapsed time (s) | 0 of 126, 224 | 0 of 126, 231 |

The plain figures are from the clean-clone CI of 862eca2, except the former defaults (model bench
at tt on 0a5d22c, note on the timed model) and same_row, which ran beside the extracted run on
the tree of 877f903. The extracted runs are on the trees of fb5c368 to 2527608.

The cells' wiring and junctions lengthen the read at tt by a quarter. T_CLK, the clock
blocking gate, the clock gate and the go flip-flop, is kit cells alone and grows by half. T_SAE,
T_SENSE and T_OUT grow by a fifth, through the wlen, dummy-start and sae buffers, the sae and
latch-enable gates and the output latches and buffers. T_FLIP is shorter, because the word line
now rises slower and T_FLIP is counted from its 50% point.

The extraction costs little where the array dominates (same_row 3% more), but benches that are
mostly kit cells take two to two and a half times as long: the wake phase searches took 366 and
1621 s against 147 and 724 s.

## Rows that the extracted view moved

The clean-clone CI of e637c70, the first on the extracted view, met every row of the
specification, read_cq with 3% to spare (4.846 ns at ss, -40 C) and write_time with 2% (3.932
ns at ss, 125 C), and missed the stretch row. Of the project's own rows it failed three, and the
planted t1 fault went uncaught:

- power_toggle, 1.6125 mW against 1.5 mW. The split is in the note on power. It is in
  signoff/pending.
- second_edge at ss, 3 wrong bits. A probe of the CI's deck (go, idle, take, clkr and gclk of
  port A and the two word lines saved, 50 ps step) shows the bench's second clka edge, 1.40 ns
  after the first, landing before the lockout starts. clkr follows clka by 0.34 ns through the
  blocking gate and gclk by 0.63 ns through the clock gate, go rises 1.30 ns and idle falls
  1.39 ns after the first edge, and take, an and3, falls only at 1.73 ns. The second edge raises
  clkr at 1.68 ns, so the clock gate's latch closes on a take that is still high, a second gclk
  at 2.0 ns registers row 7 word 1 over the access in flight, and rows 3 and 7 both get a
  word-line pulse. On the plain netlists go rose 0.82 ns after the edge at ss, and the same edge
  was ignored. The bench was meant to land the second edge while the word line is high, which
  on this view is 3.1 ns after the edge. It is in signoff/pending and not chased here.
- sense_mismatch gave no value: its second read came 5.2 ns after the first, inside the first
  access, whose go stays reset until t3 falls 6.7 ns after its edge. The reads are now 10 ns
  apart, the least cycle.
- The t1 fault at L = 1.5 um stretched the read at ss past its window, so read_cq gave no value,
  which is no catch. It is now planted at L = 1.0 um (note on the planted faults).

The clean-clone CI of 364f594, with both changes, ended with exit status 0: every row of the
specification met with the same figures, the three planted faults caught (the t1 fault by
read_cq), sense_mismatch 0 in every sample, and power_toggle and second_edge missed as listed.

Runs recorded in the other notes on commits before fb5c368 simulated the kit cells from the kit's
SPICE library. Those that were not repeated keep their figures, which are of that view.
