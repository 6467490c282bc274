# vco bench at tt

Command, run from /work/main through a scratch configuration that lists the project's cells and benches unchanged:

    signoff sim build/work/vcofin/vcofin_tt.toml vco --corner tt

The corner is tt, 1.8 V, 27 C. The run started at 2026-12-21T07:36:33Z and took 6:23.39 of wall time. The bench ran 16 transients of 90 ns, one per band, with vctrl stepped from 0.4 to 1.3 V in 0.15 V levels and a time step of 100 steps a cycle or finer. ngspice analysis time was 381 s summed over the transients (6.3 min), elapsed 383 s, on the 8-core machine with other runs beside it. Every figure comes from the schematic. The record with every printed figure is runs/vco.tt.txt.

## Figures

| Figure | Value | Limit or aim |
|---|---|---|
| f_low_ghz | 2.8623 | at most 3.0496 |
| f_high_ghz | 3.4849 | at least 3.20 |
| overlap_min_frac | 0.472 | at least 0.25 |
| f_low_win_ghz | 2.8709 | at most 3.0496 |
| f_high_win_ghz | 3.4678 | at least 3.20, and 3.30 at slow before extraction |
| win_overlap_min_frac | 0.207 | 0.15 aimed |
| rising_bands | 16 | 16 |
| settle_rem_mhz | 0.354 | at most 1 |
| settle_tau_ns (at the worst point) | 3.7 | |
| iq_phase_deg (band 8, 0.85 V) | 90.05 | 90 is quadrature with I ahead |
| local Kvco over 0.55 to 1.15 V, all bands | 61.5 to 112.7 MHz/V | |
| greatest ratio of local Kvco inside one band | 1.23 | 2 |

At the lock points (3.0496 to 3.20 GHz inside the window, bands 5 to 10) local Kvco is 68.6 to 94.0 MHz/V (runs/loop_table.tt.txt).

## Bands

Frequencies in GHz at the ends of the range and at three grid points inside the window, local Kvco in MHz/V over the four 0.15 V segments from 0.55 to 1.15 V, and the worst settled remainder of the band in MHz.

| Band | fmin, 0.4 V | fmax, 1.3 V | 0.55 V | 0.85 V | 1.15 V | Kvco min | Kvco max | Remainder |
|---|---|---|---|---|---|---|---|---|
| 00 | 3.3925 | 3.4849 | 3.4057 | 3.4391 | 3.4678 | 92.0 | 112.7 | 0.23 |
| 01 | 3.3454 | 3.4347 | 3.3581 | 3.3904 | 3.4181 | 88.9 | 109.4 | 0.35 |
| 02 | 3.3031 | 3.3894 | 3.3154 | 3.3466 | 3.3734 | 86.0 | 105.8 | 0.35 |
| 03 | 3.2602 | 3.3438 | 3.2721 | 3.3024 | 3.3283 | 83.3 | 102.9 | 0.33 |
| 04 | 3.2204 | 3.3011 | 3.2318 | 3.2610 | 3.2861 | 80.8 | 99.2 | 0.26 |
| 05 | 3.1809 | 3.2593 | 3.1921 | 3.2204 | 3.2447 | 78.5 | 96.5 | 0.35 |
| 06 | 3.1450 | 3.2210 | 3.1558 | 3.1833 | 3.2068 | 76.2 | 94.0 | 0.19 |
| 07 | 3.1086 | 3.1827 | 3.1192 | 3.1460 | 3.1689 | 74.2 | 91.6 | 0.24 |
| 08 | 3.0729 | 3.1443 | 3.0830 | 3.1088 | 3.1310 | 72.0 | 88.1 | 0.21 |
| 09 | 3.0392 | 3.1087 | 3.0491 | 3.0742 | 3.0957 | 70.2 | 86.1 | 0.20 |
| 10 | 3.0080 | 3.0756 | 3.0176 | 3.0420 | 3.0630 | 68.6 | 83.8 | 0.26 |
| 11 | 2.9767 | 3.0427 | 2.9861 | 3.0100 | 3.0304 | 66.9 | 82.1 | 0.27 |
| 12 | 2.9462 | 3.0102 | 2.9553 | 2.9783 | 2.9983 | 65.3 | 79.5 | 0.26 |
| 13 | 2.9170 | 2.9796 | 2.9259 | 2.9485 | 2.9679 | 63.8 | 78.1 | 0.20 |
| 14 | 2.8896 | 2.9507 | 2.8983 | 2.9204 | 2.9393 | 62.5 | 76.2 | 0.20 |
| 15 | 2.8623 | 2.9223 | 2.8709 | 2.8926 | 2.9112 | 61.5 | 74.9 | 0.19 |

## Use of this run

- doc/tuning_curves.png was drawn from this record by the tuning_curves function of tools/plots.py.
- Band 8 is the band nearest 0.85 V that holds 32 x 97.5 MHz. By a quadratic through its 0.85, 1.0 and 1.15 V points it reaches 3.1200 GHz at 1.006 V, where it tunes at 74 MHz/V. This run steps at 3 ps in band 8. The tloop preset is taken from the same curve at 3.1227 GHz, 1.042 V, to allow for the loop's 6 ps step (doc/notes/tloop-preset.md).
- tools/loop_table.py wrote runs/loop_table.tt.txt from this record.
