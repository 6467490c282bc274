# vco bench at fast

Command, run from /work/main through a scratch configuration that lists the project's cells and benches unchanged:

    signoff sim build/work/vcofin/vcofin_fast.toml vco --corner fast

The corner is ff, 1.89 V, -40 C, with resistors and capacitors low. The run started at 2026-12-21T07:43:01Z and took 6:54.94 of wall time. The bench ran 16 transients of 90 ns, one per band, with vctrl stepped from 0.4 to 1.3 V in 0.15 V levels and a time step of 100 steps a cycle or finer. ngspice analysis time was 414 s summed over the transients (6.9 min), elapsed 414 s, on the 8-core machine with other runs beside it. Every figure comes from the schematic. The record with every printed figure is runs/vco.fast.txt.

## Figures

| Figure | Value | Limit or aim |
|---|---|---|
| f_low_ghz | 3.0181 | at most 3.0496 |
| f_high_ghz | 3.6284 | at least 3.20 |
| overlap_min_frac | 0.435 | at least 0.25 |
| f_low_win_ghz | 3.0282 | at most 3.0496 |
| f_high_win_ghz | 3.6146 | at least 3.20, and 3.30 at slow before extraction |
| win_overlap_min_frac | 0.162 | 0.15 aimed |
| rising_bands | 16 | 16 |
| settle_rem_mhz | 0.182 | at most 1 |
| settle_tau_ns (at the worst point) | 3.3 | |
| iq_phase_deg (band 8, 0.85 V) | 90.03 | 90 is quadrature with I ahead |
| local Kvco over 0.55 to 1.15 V, all bands | 60.7 to 122.3 MHz/V | |
| greatest ratio of local Kvco inside one band | 1.53 | 2 |

At the lock points (3.0496 to 3.20 GHz inside the window, bands 10 to 15) local Kvco is 62.2 to 93.2 MHz/V (runs/loop_table.fast.txt).

## Bands

Frequencies in GHz at the ends of the range and at three grid points inside the window, local Kvco in MHz/V over the four 0.15 V segments from 0.55 to 1.15 V, and the worst settled remainder of the band in MHz.

| Band | fmin, 0.4 V | fmax, 1.3 V | 0.55 V | 0.85 V | 1.15 V | Kvco min | Kvco max | Remainder |
|---|---|---|---|---|---|---|---|---|
| 00 | 3.5399 | 3.6284 | 3.5542 | 3.5807 | 3.6146 | 79.8 | 122.3 | 0.14 |
| 01 | 3.4965 | 3.5827 | 3.5105 | 3.5363 | 3.5692 | 78.4 | 118.5 | 0.15 |
| 02 | 3.4549 | 3.5395 | 3.4686 | 3.4940 | 3.5262 | 77.4 | 115.5 | 0.12 |
| 03 | 3.4151 | 3.4974 | 3.4285 | 3.4532 | 3.4844 | 75.8 | 111.9 | 0.18 |
| 04 | 3.3720 | 3.4528 | 3.3849 | 3.4094 | 3.4400 | 75.1 | 109.3 | 0.15 |
| 05 | 3.3353 | 3.4140 | 3.3480 | 3.3718 | 3.4015 | 73.3 | 106.0 | 0.16 |
| 06 | 3.2998 | 3.3768 | 3.3122 | 3.3356 | 3.3645 | 72.2 | 103.3 | 0.15 |
| 07 | 3.2658 | 3.3407 | 3.2779 | 3.3007 | 3.3288 | 70.4 | 100.1 | 0.17 |
| 08 | 3.2240 | 3.2980 | 3.2357 | 3.2584 | 3.2861 | 70.2 | 98.3 | 0.15 |
| 09 | 3.1924 | 3.2644 | 3.2039 | 3.2260 | 3.2528 | 68.4 | 95.4 | 0.12 |
| 10 | 3.1616 | 3.2320 | 3.1728 | 3.1944 | 3.2207 | 67.3 | 93.2 | 0.12 |
| 11 | 3.1320 | 3.2005 | 3.1431 | 3.1641 | 3.1896 | 65.6 | 90.4 | 0.16 |
| 12 | 3.0990 | 3.1665 | 3.1098 | 3.1306 | 3.1557 | 65.0 | 88.7 | 0.15 |
| 13 | 3.0714 | 3.1370 | 3.0819 | 3.1021 | 3.1265 | 63.4 | 86.1 | 0.11 |
| 14 | 3.0440 | 3.1084 | 3.0544 | 3.0742 | 3.0981 | 62.2 | 84.2 | 0.13 |
| 15 | 3.0181 | 3.0807 | 3.0282 | 3.0474 | 3.0707 | 60.7 | 81.8 | 0.14 |

tools/loop_table.py wrote runs/loop_table.fast.txt from this record.
