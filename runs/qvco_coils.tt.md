# qvco_coils bench at tt

Command, run from /work/main on 2026-12-21:

    build/venv/bin/python tools/bench.py build/work/vco/vco.toml qvco_coils tt

Wall time 1 s, one AC analysis at 3.2 GHz and two sweeps of 2001 points from 2 to 22 GHz. The figures come from the schematic, which for this block is ideal L, R, C and K because the PDK has no inductor model (runs/qvco_coils.tt.txt).

The tail nodes carry 145 fF each in the bench, the capacitance that the core presents in oscillation as estimated from the first tail-coil sweep. The pair and directivity devices set most of it. Since that sweep the pair went from 24 to 14 um and the directivity devices from 8 to 10 um, which leaves less capacitance on each tail node, so the resonances of the final core sit somewhat above the figures below. The sweep was not repeated.

| Devices | Count |
|---|---|
| Inductors | 7 (four tank coils, two tail coils, one centre-tap strap) |
| Resistors | 7 |
| Capacitors | 10 |
| Couplings | 1 |

| Figure | Value | Note |
|---|---|---|
| tank_l_nh | 5.208 | coil ip-ti at 3.2 GHz, 5 nH raised by its 20 fF end capacitance |
| tank_q | 9.59 | the same coil |
| tail_odd_ghz | 12.08 | anti-phase drive of si and sq, 0.7 nH coils |
| tail_odd_peak_ohm | 1556 | |
| tail_odd_6g4_ohm | 60.9 | impedance of si at 6.4 GHz in the odd mode (1562 ohm with the 2.5 nH coils) |
| tail_even_ghz | 22.0 | in-phase drive |
| tail_even_6g4_ohm | 14.6 | impedance of si at 6.4 GHz in the even mode |
