# qvco_coils bench at tt

Command, run from /work/main on 2026-12-20:

    signoff sim signoff/donq.toml qvco_coils --corner tt

Wall time 1.7 s, one AC analysis at 3.2 GHz and two sweeps of 2001 points from 2 to 22 GHz. Folder: build/signoff/donq.sim.qvco_coils/spec/qvco_coils/tt. The figures come from the schematic, which for this block is ideal L, R, C and K because the PDK has no inductor model.

The tail nodes carry 145 fF each in the bench, the capacitance that the core presents in oscillation as estimated from the tail-coil sweep.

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
| tail_odd_ghz | 6.39 | anti-phase drive of si and sq |
| tail_odd_peak_ohm | 1562 | |
| tail_odd_6g4_ohm | 1562 | impedance of si at 6.4 GHz in the odd mode |
| tail_even_ghz | 11.86 | in-phase drive |
| tail_even_6g4_ohm | 66.8 | impedance of si at 6.4 GHz in the even mode |
