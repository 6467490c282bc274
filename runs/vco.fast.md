# vco bench at fast

For information only: the design was not tuned at this corner. Command, run from /work/main on 2026-12-20:

    signoff sim signoff/donq.toml vco --corner fast

The corner is ff, 1.89 V, -40 C, res and cap low. Wall time 19 min 24 s, of which 18 min 56 s of CPU. Folder: build/signoff/donq.sim.vco/spec/vco/fast. Every figure comes from the schematic. Device counts are those of vco.tt.md.

| Figure | Value | Limit |
|---|---|---|
| f_low_ghz | 2.9899 | at most 3.0496 |
| f_high_ghz | 3.6167 | at least 3.20 |
| overlap_min_frac | -0.110 | at least 0.25, missed |
| iq_phase_deg | 90.03 | |
| rising_bands | 4 | |

| Band | fmin (GHz) | fmax (GHz) | Kvco min (MHz/V) | Kvco max (MHz/V) |
|---|---|---|---|---|
| 00 | 3.5055 | 3.6167 | 10.2 | 205.9 |
| 01 | 3.4643 | 3.5677 | -15.5 | 209.1 |
| 02 | 3.4147 | 3.5081 | -54.1 | 221.7 |
| 03 | 3.3543 | 3.4404 | -108.4 | 256.1 |
| 04 | 3.2753 | 3.3464 | -215.0 | 204.8 |
| 05 | 3.2344 | 3.3046 | -295.6 | 162.2 |
| 06 | 3.1976 | 3.2620 | -203.1 | 146.3 |
| 07 | 3.1712 | 3.2365 | -97.6 | 140.0 |
| 08 | 3.1363 | 3.2033 | -33.6 | 132.7 |
| 09 | 3.1143 | 3.1827 | -6.7 | 129.8 |
| 10 | 3.0900 | 3.1602 | 11.5 | 126.6 |
| 11 | 3.0700 | 3.1419 | 22.8 | 124.4 |
| 12 | 3.0456 | 3.1185 | 32.7 | 121.2 |
| 13 | 3.0270 | 3.1017 | 38.5 | 119.4 |
| 14 | 3.0066 | 3.0826 | 43.7 | 117.6 |
| 15 | 2.9899 | 3.0668 | 47.8 | 116.1 |

At this corner most bands do not rise monotonically and local Kvco swings from large negative to large positive values, so the band edges and the overlap are not meaningful. The cause was not investigated in this pass. Candidates are a change of oscillation mode with vctrl at -40 C and 1.89 V, where the swing is largest, and starts that have not settled within the 6 ns before each measurement.
