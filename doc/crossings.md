# Crossings

Each block's shortest bench is run once, outside CI, where the supply and temperature ranges
cross: slow and cold, fast and hot at low supply, sf hot and fs cold at 1.62 V, and slow and
hot. `make crossings` runs them with `signoff sim` on the schematic, without mismatch. Every
result is recorded here, failures too.

| Bench | ss, 1.62 V, -40 C | ff, 1.62 V, 125 C | sf, 1.62 V, 125 C | fs, 1.62 V, -40 C | ss, 1.62 V, 125 C |
|---|---|---|---|---|---|
| snm (hsnm_mv) | 675.4 | 606.4 | 592.6 | 708.5 | 645.7 |

The lowest nominal hold SNM is at sf, 1.62 V, 125 C, so the own mismatch row hold_snm_sf
runs its 30 samples there.
