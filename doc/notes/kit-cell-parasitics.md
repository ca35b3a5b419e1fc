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

The cells' wiring and junctions slow every gate by about a quarter at tt, and most of the read's
path before the word line is kit cells: the clock blocking gate, the take gate, the clock gate
and the go flip-flop (T_CLK), and the wlen and dummy-start buffers. T_FLIP is shorter, because
the word line now rises slower and is counted from its 50% point.

The extraction costs little where the array dominates (same_row 3% more), but benches that are
mostly kit cells take two to two and a half times as long: the wake phase searches took 366 and
1621 s against 147 and 724 s.
