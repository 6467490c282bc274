# vco bench at slow

Command, run from /work/main through a scratch configuration that lists the project's cells and benches unchanged:

    signoff sim build/work/vcofin/vcofin_slow.toml vco --corner slow

The corner is ss, 1.71 V, 125 C, with resistors and capacitors high. The run started at 2026-12-21T07:36:33Z and took 6:27.67 of wall time. The bench ran 16 transients of 90 ns, one per band, with vctrl stepped from 0.4 to 1.3 V in 0.15 V levels and a time step of 100 steps a cycle or finer. ngspice analysis time was 386 s summed over the transients (6.4 min), elapsed 387 s, on the 8-core machine with other runs beside it. Every figure comes from the schematic. The record with every printed figure is runs/vco.slow.txt.

## Figures

| Figure | Value | Limit or aim |
|---|---|---|
| f_low_ghz | 2.7276 | at most 3.0496 |
| f_high_ghz | 3.3403 | at least 3.20 |
| overlap_min_frac | 0.457 | at least 0.25 |
| f_low_win_ghz | 2.7390 | at most 3.0496 |
| f_high_win_ghz | 3.3310 | at least 3.20, and 3.30 at slow before extraction |
| win_overlap_min_frac | 0.230 | 0.15 aimed |
| rising_bands | 16 | 16 |
| settle_rem_mhz | 0.514 | at most 1 |
| settle_tau_ns (at the worst point) | 4.5 | |
| iq_phase_deg (band 8, 0.85 V) | 90.03 | 90 is quadrature with I ahead |
| local Kvco over 0.55 to 1.15 V, all bands | 62.9 to 119.7 MHz/V | |
| greatest ratio of local Kvco inside one band | 1.23 | 2 |

At the lock points (3.0496 to 3.20 GHz inside the window, bands 2 to 6) local Kvco is 86.3 to 108.1 MHz/V (runs/loop_table.slow.txt).

## Bands

Frequencies in GHz at the ends of the range and at three grid points inside the window, local Kvco in MHz/V over the four 0.15 V segments from 0.55 to 1.15 V, and the worst settled remainder of the band in MHz.

| Band | fmin, 0.4 V | fmax, 1.3 V | 0.55 V | 0.85 V | 1.15 V | Kvco min | Kvco max | Remainder |
|---|---|---|---|---|---|---|---|---|
| 00 | 3.2468 | 3.3403 | 3.2645 | 3.2975 | 3.3310 | 103.9 | 119.7 | 0.46 |
| 01 | 3.1979 | 3.2881 | 3.2150 | 3.2467 | 3.2792 | 101.3 | 115.5 | 0.45 |
| 02 | 3.1562 | 3.2432 | 3.1727 | 3.2032 | 3.2347 | 97.4 | 111.5 | 0.43 |
| 03 | 3.1120 | 3.1964 | 3.1280 | 3.1575 | 3.1881 | 93.2 | 108.1 | 0.41 |
| 04 | 3.0762 | 3.1576 | 3.0916 | 3.1200 | 3.1496 | 89.8 | 104.0 | 0.39 |
| 05 | 3.0357 | 3.1149 | 3.0507 | 3.0782 | 3.1071 | 86.3 | 101.1 | 0.37 |
| 06 | 3.0004 | 3.0773 | 3.0150 | 3.0416 | 3.0697 | 83.2 | 98.1 | 0.51 |
| 07 | 2.9635 | 3.0384 | 2.9777 | 3.0035 | 3.0311 | 80.2 | 95.8 | 0.51 |
| 08 | 2.9342 | 3.0063 | 2.9477 | 2.9727 | 2.9991 | 77.9 | 91.8 | 0.31 |
| 09 | 2.8998 | 2.9704 | 2.9131 | 2.9374 | 2.9633 | 75.2 | 89.7 | 0.32 |
| 10 | 2.8694 | 2.9382 | 2.8823 | 2.9059 | 2.9312 | 72.9 | 87.3 | 0.31 |
| 11 | 2.8379 | 2.9052 | 2.8504 | 2.8735 | 2.8984 | 70.7 | 85.4 | 0.32 |
| 12 | 2.8105 | 2.8759 | 2.8226 | 2.8451 | 2.8692 | 68.7 | 82.9 | 0.30 |
| 13 | 2.7812 | 2.8454 | 2.7931 | 2.8151 | 2.8388 | 66.7 | 81.1 | 0.28 |
| 14 | 2.7547 | 2.8176 | 2.7664 | 2.7878 | 2.8110 | 64.9 | 79.0 | 0.29 |
| 15 | 2.7276 | 2.7894 | 2.7390 | 2.7600 | 2.7829 | 62.9 | 77.2 | 0.27 |

tools/loop_table.py wrote runs/loop_table.slow.txt from this record.
