# lpf at tt

Command: `signoff sim signoff/donq.toml lpf --corner tt`, run from /work/main on 2026-12-20.
Wall time 1.8 s, ngspice analysis time 0.002 s (elapsed 0.43 s).

Every figure below comes from the schematic (netlists/lpf.spice), with no layout.

## Devices

| MOSFETs | Varactors | MIM | Resistors | Wire capacitors |
|---|---|---|---|---|
| 0 | 0 | 5 | 1 | 0 |

## Results

R is read from the admittance at 100 MHz, C2 from its imaginary part there, and C1 as the 1 kHz capacitance less C2. The impedance rows carry the 0.25 pF estimated load for the varactor wells and pump drains.

| Figure | Value |
|---|---|
| R | 20.00 kOhm |
| C1 | 40.00 pF |
| C2 drawn | 0.657 pF |
| C2 with the 0.25 pF load | 0.907 pF |
| zero, 1/(2 pi R C1) | 199 kHz |
| pole | 8.97 MHz |

| Frequency | abs(Z) | Phase |
|---|---|---|
| 100 kHz | 43.5 kOhm | -63.9 deg |
| 1 MHz | 19.8 kOhm | -17.6 deg |
| 2.5 MHz | 18.9 kOhm | -20.1 deg |
| 10 MHz | 13.1 kOhm | -49.2 deg |
| 100 MHz | 1.75 kOhm | -85.0 deg |
