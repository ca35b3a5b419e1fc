# Operating points at fs, -40 C

Every bench that starts from an operating point at fs, 1.62 V and -40 C goes through dynamic
gmin stepping, and on the transistor arrays that costs minutes: retention 1046 s of 1159 s,
disturb 360 s of 475 s, and about 125 s in same_row, offset and collision (whole run of the
previous landing). The other corners converge by plain Newton in 50 to 75 iterations.

## What the operating point looked like

We wrote every node of disturb at fs after its first 0.2 ns (a copy of the signoff deck with the
run cut short and every node saved) and listed the nodes that were not at a rail. Seven of port
B's eight output latches sat at 0.78 V on both sides. The two NOR2 gates of each latch see sense
outputs that are both low while sae is off, so the latch holds, and the operating point had
settled on its metastable point. dout therefore started undefined in every bench that does not
preset it, which only retention did. The generator now presets both ports' latches (to 0x00
where a bench does not choose a value) in every bench that starts from an operating point. The
gmin stepping of disturb at fs fell from 527 to 406 iterations and that of same_row from 433 to
406, so the latches were a cause but not the main one.

## Where the rest comes from

- Each iteration of the transient's operating point costs 0.7 s on array_crit and 1.6 to 2.8 s
  on the full array, against 0.02 s for a transient iteration and 0.1 s for an iteration of a
  plain `op` of the same deck. The array's devices are evaluated in full at every one of them,
  so the count of iterations, not the array, is what to cut.
- Without the array the periphery alone still needs gmin stepping at fs (437 iterations in
  13 s), and so do the sense bench and the row decoder's unit bench.
- In the row decoder's unit deck the cause is a row gate whose middle device is on while the
  devices above and below it are off (row 1 with wlen low, pre34_0 high and pre12_1 low). The
  two stack nodes float together on femtoamperes. A `.nodeset` of 0.05 V on the decoder's stack
  nodes takes the unit deck to plain Newton (89 iterations with the run, against 306).
- The same nodesets on both ports' decoders, Y decoders and dummy rows in the macro leave its
  periphery in gmin stepping (439 iterations), so the decoders are not the only cause.
- We then held every node of the periphery by `.ic` at its gmin-stepped value and freed one
  group at a time. With all held, plain Newton converges. Freeing either port's row decoder, or
  the sequencer, brings gmin stepping back, and freeing port_ctrl, the column circuits, the Y
  decoders, the delay chains or the top-level nets does not. Inside the sequencer no single
  gate, flip-flop or the clock gate does it alone. Its combinational gates x_20_ to x_30_ do
  it together with the sequencer's nets, and neither half of them does, so the trouble there
  spans several gates and is not found yet.

## What was tried on disturb at fs

| Attempt | Operating point |
|---|---|
| `.nodeset` of 0.1 V on the internal nodes of the 105 load tiles | gmin stepping |
| `.options itl1=400` | 400 Newton iterations fail, then gmin stepping |
| `.options gminsteps=8` (fixed steps) | fails, then source stepping |
| `.options gminsteps=0` (source stepping) | 797 iterations, more than gmin stepping |
| no `.nodeset` at all | gmin stepping, 460 iterations |
| output latches preset | gmin stepping, 406 iterations (kept) |
| every `.ic` turned into a `.nodeset` | gmin stepping, 392 iterations at 0.27 s each in place of 0.7 s, but the preset cells end metastable at 0.80 V on both nodes, so the preset is lost |

The cost stays open in the CI time, which is listed as open.

## On the drawn arrays

With the benches on the extraction of array_crit, gmin stepping came back at the other corners
too: same_row needed it at tt, ff and sf, access at ss, and retention at tt and ff, where each
op iteration of the full array costs 1.6 to 2.8 s (retention at tt took 1053 s against 450 s
at ss, which converged by plain Newton). We copied the decks, cut the run to 0.1 ns and counted
the operating point's iterations.

| Deck | Guesses added | Operating point |
|---|---|---|
| same_row, tt | none | gmin stepping |
| same_row, tt | the write drivers' NAND stack nodes at 0 V | plain Newton, 66 iterations |
| same_row, ss | every stack node of the own blocks (204) | gmin stepping (whole run in CI) |
| same_row, ss | the NAND stack nodes | plain Newton, 52 iterations |
| same_row, ss | none | plain Newton, 52 iterations |
| same_row, fs | the NAND stack nodes | gmin stepping, 373 iterations |
| same_row, fs | every stack node of the own blocks (204) | gmin stepping |
| access, ss, -40 C | every stack node | gmin stepping, 340 iterations |
| access, ss, -40 C | every stack node, and the 512 internal nodes of the array at 0 V | gmin stepping |
| retention, tt, full array | the retention rail at the 1.53 V it settles to (a deck from before the stack-node guesses) | gmin stepping |
| collision_mismatch, fs | `optran 0 0 0 10p 1n 0` (operating point by transient alone) | no fewer iterations, and the preset cell lost |
| collision_mismatch, fs | `optran 1 0 0 10p 1n 0` | 473 iterations against 375 |

The write driver's pull-ups each hang on a NAND whose stack node floats whenever wen and its
data input are both low, and at tt those 16 nodes alone were enough to stop plain Newton. A
guess at 0 V on every stack node (a node that is no port and that only sources and drains of
one device type touch) helped at tt but sent ss into gmin stepping, because some of those
nodes sit a threshold below an upper device that is on. The generator therefore guesses the
NAND nodes of the write drivers alone. A guess only starts Newton's iterations and leaves the
solution where the circuit puts it. The cause at fs, and on the full array in retention, stays
open.

## Presets through resistors

The full-array benches held one node of every preset cell by `.ic`, and ngspice adds each held
node to every operating-point iteration at a cost of about 30 ns per circuit equation. The
generator now ties each preset node to its rail through a resistor of 10 ohm that opens to
1e15 ohm at 1 ps (`r='time < 1e-12 ? 10 : 1e15'`), so the operating point solves an ordinary
circuit and the transient releases the node before the first clock edge. A node can be preset
only to vss or to vdd this way, and the generator refuses any other level.

We compared the two on copies of the retention deck at fs, 1.62 V, -40 C, the slowest operating
point of CI, run with `signoff sim` on the same main:

| Preset | Operating point (s) | User time (s) | errors | iddq_ua | twake_ns |
|---|---|---|---|---|---|
| `.ic` | 313 | 452 | 0 | 0.91591 | 42.7068 |
| `.nodeset` only | | 218 | 137 | | |
| resistors to 1 ps | 85 | 227 | 0 | 0.915914 | 42.7068 |

The nodeset alone loses the preset, as it did on disturb (above). With the resistors every
saved sample agreed with the `.ic` run within 0.3 uV. same_row at tt took 122.1 s of user time
against 141.5 s with `.ic`, with 0 wrong bits.
