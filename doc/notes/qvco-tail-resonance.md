# Tail resonance placed above the tuning range

The tail pair now uses 0.7 nH coils in place of 2.5 nH. Its odd-mode resonance moved from 6.4 GHz, on twice the output frequency, to 12.1 GHz (runs/qvco_coils.tt.md), which is about 1.6 times twice the highest output frequency at any corner (3.60 GHz at fast).

## What went wrong

With the resonance at 6.4 GHz, 12 of 16 bands at fast tuned backwards over part of the control range, and band 2 at tt held 6 to 11 MHz/V at the low end. The tail impedance is real only at resonance. Below it the tail is inductive and above it capacitive, and the reactive part pulls the oscillation toward the frequency whose second harmonic sits on the resonance. As vctrl raises the frequency, twice the frequency crosses the resonance and the pull changes sign, so the tuning curve bends back. Across corners and bands twice the output frequency runs from 5.4 to 7.2 GHz, far wider than the tail's bandwidth at a Q of 10, so no fixed placement inside that range can avoid it.

## Options

- Resonance below the range. The even mode, at L(1 - k), would then sit near twice the output frequency and favour the in-phase mode. Not taken.
- Resonance that follows the band, by switching capacitance on the tail nodes with the band code. Most of the tail capacitance is transistor capacitance that does not track the MIM corners, so the offset between resonance and twice the frequency still moves by several percent with the corner. Inside a band the frequency moves by 2 to 3 %, and the pull near resonance distorts that too. It also adds eight switches to the tail nodes. Not taken.
- Resonance clear above the range. The tail stays inductive at every band and corner, the pull is smooth, and the curves rise. Taken.

## How far above

Scratch staircase runs (10 ns a level, read over the last 6 ns) gave these local Kvco values, in MHz/V over the 0.15 V steps from 0.4 to 1.3 V. The first rows are the first-cut core, the last ones the new core.

| Tail coils | Odd-mode resonance | Case | Local Kvco |
|---|---|---|---|
| 2.5 nH | 6.4 GHz | first-cut core, band 5 at fast | -217, -233, -36, 76, 141, 161 |
| 2.0 nH | 7.2 GHz | the same | 44, 69, 92, 113, 127, 129 |
| 1.6 nH | 8.0 GHz | the same | 73, 90, 105, 118, 124, 126 |
| 1.3 nH | 8.9 GHz | the same | 79, 97, 112, 120, 121, 119 |
| 1.3 nH | 8.9 GHz | new core, band 0 at fast | -7, 6, 43, 64, 77, 106 |
| 1.0 nH | 10.1 GHz | new core, band 0 at fast | 73, 102, 125, 130, 139, 152 |

Even where the curves rise, the tail takes tuning away from the top bands. At tt the new core's band 0 spans 46.8 MHz over 0.55 to 1.15 V with 1.0 nH coils, 60.7 MHz with 0.7 nH and 65.3 MHz with 0.5 nH, while band 15 gains only 39.1, 41.7 and 42.6 MHz. Band steps grow as f cubed, so the lost span at the top cost the window overlap between bands 0 and 1 (below zero at tt with 1.0 nH). We took 0.7 nH, where the top band keeps most of its span and the coils still leave a tail network that resonates.

## Quadrature and start order

The tail now couples the second harmonics through 61 ohm of odd-mode impedance at 6.4 GHz in place of 1562 ohm, and the directivity devices set most of the coupling. With a 0.2 % capacitance offset between the tanks the worst I/Q phase error is 0.38 degrees, at slow band 0 (runs/qvco_quadrature.md). The core's budget is 1.5 degrees.

Kicked starts with Q ahead showed the cost. With 8 um directivity devices beside the 24 um pair, a 15 mV Q-ahead start at slow band 15 ended Q ahead or I ahead under changes of a few tenths of a percent elsewhere in the core. The first-cut core, with its resonant tail, ended Q ahead from the same start. With 12 um devices an 80 mV Q-ahead start at slow bands 0 and 15 still ended Q ahead. The final core has 10 um devices beside a 14 um pair, 0.7 of its W/L, and every Q-ahead start of 2 to 80 mV turns to I ahead at every corner in bands 0 and 15 (qvco-directivity-size.md).
