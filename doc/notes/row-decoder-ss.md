# Row decoder unit bench fails at ss

The first cut of the row decoder selects correctly at tt and ff, but its unit bench at ss
(1.62 V, -40 C) reports an unselected word line rising to 1.66 V and select_ok = 0.
Decode settles 0.30 ns before wlen there, so the cause is not the timing margin alone.

This is open. The transistor benches of the whole macro at ss show whether it matters
there, and the row decoder stays on the open list until its unit bench passes at ss.
