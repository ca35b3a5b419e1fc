# Sense tail margin at ff, -40 C

The sense bench printed a tail margin of 6.7 ps at ff, 1.98 V, -40 C, against 23.7 ps at ff,
125 C, the least that CI saw. The margin was the time from sae reaching vdd - 0.45 V (taken as
the isolation devices off) to the tail gate reaching 0.45 V (taken as the tail on), on the last
read of the bench only. Reads were right, but no row watched the crossing, and the fixed levels
did not follow the devices.

## Cause

The isolation PMOS is off once sae is one |vth| below the higher of its two bit-lines, and the
tail NMOS conducts once fire passes its own vth. Both thresholds move with corner and
temperature, and at -40 C they are higher than the fixed 0.45 V. A fixed level therefore put the
isolation's turn-off too late and the tail's turn-on too early at the cold end, and told nothing
about the real order of the two events. A probe of single devices at the bench's sizes
(ngspice op, model vth with 1.8 V across the device, one deck a corner outside the project)
gave:

| Corner | Tail NMOS vth (mV), -40 C | 125 C | Isolation PMOS abs(vth) (mV), -40 C | 125 C |
|---|---|---|---|---|
| tt | 794 | 661 | 675 | 297 |
| ff | 767 | 635 | 544 | 148 |
| fs | 843 | 710 | 555 | 177 |

Against the fixed 0.45 V, the cold end put the tail's turn-on too early and the isolation's
turn-off too late, so 6.7 ps understated the margin there, and at 125 C the isolation PMOS stays
on until sae is within 0.15 V of the bit-line. The first fire inverter (strong pull-up, weak pull-down
of 0.3 um length) set how late the tail followed sae.

## Fix

- The bench takes both crossings at the devices' own thresholds, read from the run's operating
  point (vtp_iso_mv and vtn_tail_mv), over every read of the bench, each inside its own access.
- The first fire inverter's pull-down is 0.5 um long, so fire trips later on the sae rise.
- sense_tail_margin (at least 20 ps) holds at the sense rows' corners, and
  sense_tail_margin_ff_cold holds it at ff with -40 C.

## Runs

`signoff sim` of the sense bench, one column of each port with the extracted column wiring,
circuits of commit d33fef9:

| Corner | tail_margin_ps | split_mv | errors | User time (s) | Peak memory (MB) |
|---|---|---|---|---|---|
| ff, -40 C | 80.5 | 493.9 | 0 | 243 | 1846 |
| ff, 125 C | 56.2 | 427.1 | 0 | 344 for both temperatures | 1847 |
| fs, -40 C | 161.5 | 309.9 | 0 | 284, two runs | 1847 |
| tt, 25 C (make sense-records) | 120.8 | 409.5 | 0 | | 1847 |
| tt, -40 C (the same call) | 135.3 | | 0 | | 1847 |
| ss, -40 C (make sense-records) | 249.3 | 362.9 | 0 | | 1847 |

The split is least at fs and the margin least at ff, 125 C, so CI runs the sense rows at ff, sf
and fs and at ff, -40 C, and tt and ss are the recorded run. At the devices' thresholds the cold
end is no longer the thin one. ff at 125 C, where the
isolation PMOS has its lowest |vth|, is. The margin with the old 0.3 um pull-down was not run
at the devices' thresholds, so the share of the fix that comes from the length is not known.
The crossings are measured inside the ngspice deck, and the deck's measure has no test of its
own with a signal of known answer. It fails the run when a crossing is missing from an access.
