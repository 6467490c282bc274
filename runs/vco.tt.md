# vco bench at tt

Command, run from /work/main on 2026-12-20:

    signoff sim signoff/donq.toml vco --corner tt

The figures are from the run after the bias block's tap ladder went from 20 to 160 uA (doc/notes/bias-tap-recovery.md), made by `make bench BLOCK=vco CORNER=tt` (runs/vco.tt.txt). Wall time 18 min 39 s, beside other runs (161 transients of 11 to 16 ns at 2.8 ps maximum step). The run before the change took 15 min 45 s and gave f_low 2.8849 GHz, f_high 3.3742 GHz and overlap 0.337. Folder: build/signoff/donq.sim.vco/spec/vco/tt. Every figure below comes from the schematic.

## Devices

| Block | MOSFETs | Varactors | MIM | Resistors | Wire capacitors |
|---|---|---|---|---|---|
| qvco_core | 18 | 12 | 33 | 28 | 0 |
| qvco_bias | 4 | 0 | 0 | 0 | 0 |
| qvco_coils | ideal: 7 L, 7 R, 10 C, 1 K | | | | |

## Figures

| Figure | Value | Limit |
|---|---|---|
| f_low_ghz | 2.8848 | at most 3.0496 |
| f_high_ghz | 3.3740 | at least 3.20 |
| overlap_min_frac | 0.327 | at least 0.25 |
| iq_phase_deg (band 8, vctrl 0.85 V) | 90.04 | 90 is quadrature, I ahead |
| rising_bands | 14 | 16 wanted |

## Bands

Frequencies over vctrl 0.4 to 1.3 V, local Kvco over 0.55 to 1.15 V (10 points of 0.1 V, each from its own operating point).

| Band | fmin (GHz) | fmax (GHz) | Kvco min (MHz/V) | Kvco max (MHz/V) | Ratio |
|---|---|---|---|---|---|
| 00 | 3.2970 | 3.3740 | 65.9 | 126.9 | 1.93 |
| 01 | 3.2553 | 3.3240 | 45.9 | 119.3 | 2.60 |
| 02 | 3.2113 | 3.2767 | 32.9 | 113.1 | 3.43 |
| 03 | 3.1733 | 3.2406 | 34.5 | 110.2 | 3.19 |
| 04 | 3.1366 | 3.2060 | 41.6 | 108.5 | 2.61 |
| 05 | 3.1068 | 3.1796 | 49.2 | 107.9 | 2.19 |
| 06 | 3.0779 | 3.1528 | 54.9 | 106.8 | 1.94 |
| 07 | 3.0539 | 3.1304 | 59.2 | 106.3 | 1.80 |
| 08 | 3.0271 | 3.1034 | 61.2 | 104.1 | 1.70 |
| 09 | 3.0059 | 3.0828 | 63.6 | 102.7 | 1.62 |
| 10 | 2.9835 | 3.0603 | 65.3 | 102.2 | 1.56 |
| 11 | 2.9639 | 3.0407 | 66.6 | 101.1 | 1.52 |
| 12 | 2.9418 | 3.0177 | 67.0 | 99.2 | 1.48 |
| 13 | 2.9231 | 2.9986 | 67.6 | 98.0 | 1.45 |
| 14 | 2.9029 | 2.9775 | 67.8 | 96.5 | 1.42 |
| 15 | 2.8848 | 2.9588 | 67.1 | 95.5 | 1.42 |

## Not met

- Bands 1 to 5 have a local Kvco ratio above 2:1 (up to 3.4 at band 2), with the minimum at the low end of the window, and band 0 exceeds 120 MHz/V at its peak.
- Two bands do not rise monotonically over the whole 0.4 to 1.3 V window (rising_bands = 14). The bench prints the count only, so which bands and where was not established in this run.
