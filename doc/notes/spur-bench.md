# Spur bench

The spur bench takes the reference spur from the ripple that the locked detector and pump leave on vctrl, and the oscillator's gain at the worst lock point, both simulated in the same run. It is a command bench, benches/spur.py, with its measurements in donq/spur.py (tests in tests/test_spur.py). The spur is that of narrowband FM, 20 log10(Kvco A1 / (2 fref)), where A1 is the fundamental of vctrl at the reference frequency.

## Lock point

A lock point is acceptable when vctrl lies in 0.55 to 1.15 V and the frequency in 3.0496 to 3.20 GHz. At a given vctrl a band with more capacitance has the lower Kvco, so the greatest Kvco lies in the lowest band code that is at or below 3.20 GHz at each vctrl. The bench finds those bands at run time:

1. A binary search on the band code at vctrl = 0.55 V gives the lowest band at or below 3.20 GHz. It is one transient, stepped through stop, alter and resume, 2.5 ns a step after a 6 ns start.
2. That band and the next ones, until one is at or below 3.20 GHz at 1.15 V as well, each run over a vctrl ramp from 0.34 to 1.22 V at 20 mV/ns.
3. Local Kvco is the slope of a straight line through the cycle frequencies within 50 mV of each point of a 10 mV grid, so it spans 0.1 V as in the vco bench. The acceptable point with the greatest slope is the lock point.

At tt the ramp read band 3 within 1.6 MHz of the vco bench's fixed-vctrl points from 0.5 to 1.1 V, and slopes over the same 0.1 V steps within 11 % of the bench's (runs/vco.tt.txt, scratch ramp run). Neither is settled: the vco bench reads each point within 10 ns of its start, and on the ramp the varactor gates lag vctrl through their 20 kohm tap resistors. The ramp current into vctrl, integrated and fitted in the same way, gives the wells' large-signal capacitance at the lock point.

## Ripple

refbuf and the detector get a 0 to vdd reference with 200 ps edges through 50 ohm and 1 pF, and fb_clk from div8_static clocked at 8 fref through two clkinv_2. The pump runs at the lock band's code from the PUMP register's reset value in rtl/regs.sv (code 1, 200 uA, in every quarter today). vctrl carries lpf, 30 fF of wire, the wells' capacitance, vctrl_ref with hold low, and both monitor comparators with their clock held low, as in the top level.

The wells are a plain capacitor in these runs. At the reference frequency and its first harmonics they present their large-signal capacitance, which the ramp measures from the same oscillator at the lock point, and a running oscillator would make each ripple run about three times as long.

A first run places the reference edge on the fb_clk edge at the detector pins. Two runs at about 0 and 10 ps of pin error give the net pump charge of a cycle after one warm-up cycle, and the last run sits where the line through them crosses zero. That error is static_offset_ps (fb_clk less ref, positive when ref leads). A1 comes from three whole cycles after the warm-up cycle, with a straight line through the cycle means taken off.

## Results

All figures are from the schematic (runs/spur.{tt,slow,fast}.txt).

| Corner | Lock band | vctrl (V) | f (GHz) | Kvco (MHz/V) | Wells (fF) | static_offset_ps | Ripple pp (mV) | A1 (mV) | ref_spur_dbc | CPU |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 4 | 0.96 | 3.1731 | 108.1 | 131.9 | 3.62 | 10.47 | 0.109 | -84.49 | 103 s |
| slow | 0 | 0.67 | 3.1711 | 92.1 | 126.1 | 2.02 | 7.02 | 0.136 | -83.97 | 89 s |
| fast | 8 | 1.15 | 3.1793 | 130.5 | 145.8 | 6.07 | 14.40 | 0.110 | -82.80 | 92 s |

The spur row (-42 dBc or less) is met at every corner with about 40 dB to spare, and the static offset stays inside the 12 ps budget. The residual charge of the last run is under 0.1 fC a cycle. The greatest local Kvco at fast is 130.5 MHz/V, above the 55 to 120 MHz/V that the loop plan takes.
