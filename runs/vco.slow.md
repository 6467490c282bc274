# vco bench at slow

For information only: the design was not tuned at this corner. Command, run from /work/main on 2026-12-20:

    signoff sim signoff/donq.toml vco --corner slow

The corner is ss, 1.71 V, 125 C, res and cap high. Wall time 14 min 42 s, of which 14 min 39 s of CPU. Folder: build/signoff/donq.sim.vco/spec/vco/slow. Every figure comes from the schematic. Device counts are those of vco.tt.md.

| Figure | Value | Limit |
|---|---|---|
| f_low_ghz | 2.7621 | at most 3.0496 |
| f_high_ghz | 3.2072 | at least 3.20 |
| overlap_min_frac | 0.432 | at least 0.25 |
| iq_phase_deg | 90.04 | |
| rising_bands | 16 | |

| Band | fmin (GHz) | fmax (GHz) | Kvco min (MHz/V) | Kvco max (MHz/V) | Ratio |
|---|---|---|---|---|---|
| 00 | 3.1500 | 3.2072 | 30.5 | 91.9 | 3.01 |
| 01 | 3.1150 | 3.1747 | 38.8 | 91.1 | 2.35 |
| 02 | 3.0807 | 3.1425 | 44.9 | 90.4 | 2.01 |
| 03 | 3.0504 | 3.1144 | 49.3 | 91.4 | 1.85 |
| 04 | 3.0214 | 3.0859 | 51.0 | 90.7 | 1.78 |
| 05 | 2.9942 | 3.0600 | 52.0 | 91.9 | 1.77 |
| 06 | 2.9667 | 3.0328 | 52.4 | 92.7 | 1.77 |
| 07 | 2.9418 | 3.0083 | 52.2 | 93.6 | 1.79 |
| 08 | 2.9178 | 2.9832 | 51.3 | 92.0 | 1.79 |
| 09 | 2.8944 | 2.9597 | 50.5 | 92.4 | 1.83 |
| 10 | 2.8703 | 2.9349 | 49.5 | 91.9 | 1.86 |
| 11 | 2.8481 | 2.9121 | 48.3 | 91.8 | 1.90 |
| 12 | 2.8258 | 2.8888 | 46.7 | 90.4 | 1.94 |
| 13 | 2.8045 | 2.8666 | 45.0 | 89.8 | 2.00 |
| 14 | 2.7825 | 2.8433 | 43.2 | 88.4 | 2.05 |
| 15 | 2.7621 | 2.8216 | 41.3 | 87.3 | 2.12 |

The top band reaches 3.2072 GHz, only 7 MHz above the row. Local Kvco falls below 55 MHz/V in every band and the ratio exceeds 2:1 in bands 0, 1, 2, 14 and 15.
