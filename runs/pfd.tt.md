# pfd at tt, slow and fast

Every figure here comes from the schematic. The raw figures of each corner are in runs/pfd.tt.txt, runs/pfd.slow.txt and runs/pfd.fast.txt.

```
build/venv/bin/python tools/bench.py signoff/donq.toml pfd CORNER
```

| Item | Value |
|---|---|
| Date | 2026-12-21 |
| Block devices | 54 MOSFETs, no varactors, MIM, resistors or wire capacitors |
| Bench | ref through refbuf from a 0 to vdd source with 200 ps edges, 50 ohm and 1 pF. fb_clk from div8_static clocked at 800 MHz (720 MHz for the frequency-error run) through two clkinv_2. 20 fF of estimated wire on each input. Load: cp at its 250 uA code, fed by bias, with out held by a source (0.85 V except in the offset runs) |
| Start | `.ic v(xpfd.uqb)={vdd} v(xpfd.dqb)={vdd}`, the idle state with both outputs low. The divider is released from reset at 1 ns (8.5 ns in the frequency-error run). A 12 ns run first moves the divider clock so that fb_clk lands on the nominal reference edge |
| Runs | five transients, 12, 90, 41, 41 and 66 ns, with the sources changed by alter and no reset. Time step at most 4 ps |

| Corner | Wall (s) | ngspice analysis (s) | ngspice elapsed (s) | Process user CPU (s) |
|---|---|---|---|---|
| tt | 129 | 127.2 | 127.7 | 103.5 |
| slow | 124 | 121.7 | 122.4 | 99.4 |
| fast | 96 | 94.2 | 95.1 | 91.3 |

The machine was shared with other runs. The previous bench took 819 s wall and 214 s of analysis at tt, and 776 s and 208 s at slow, most of it reloading the deck after each alterparam and reset. On the same machine on 2026-12-21, the previous bench with this pump took 465 s wall and 458 s of user CPU at tt, of which ngspice counted 119 s as analysis (doc/notes/pfd-bench-cpu.md).

Phase error is fb_clk minus ref at the detector pins, at vdd/2, so a positive error means ref leads. Widths are at vdd/2.

## Phase sweep at tt

| Nominal error | phase_err_ps | up_width_ps | dn_width_ps |
|---|---|---|---|
| -200 | -200.00 | 94.52 | 309.97 |
| -20 | -19.99 | 94.32 | 123.23 |
| 0 | 0.00 | 102.87 | 105.19 |
| 20 | 20.01 | 121.23 | 97.35 |
| 200 | 200.01 | 307.69 | 97.93 |

## Figures

| Figure | tt | slow | fast |
|---|---|---|---|
| reset_pulse_ps (mean of up and dn at zero error) | 104.03 | 134.34 | 77.70 |
| width_diff_zero_ps | -2.32 | -3.44 | -2.17 |
| up_delay_ps (ref to up, ref leading by 200 ps) | 152.83 | 197.10 | 116.07 |
| dn_delay_ps (fb to dn, fb leading by 200 ps) | 153.64 | 197.62 | 116.79 |
| path_diff_ps | -0.81 | -0.52 | -0.72 |
| gain_20 (slope of up minus dn width, -20 to +20 ps) | 1.320 | 1.369 | 1.266 |
| gain_200 (same, -200 to +200 ps) | 1.063 | 1.095 | 1.043 |
| skew_up_set_ps (upb falling minus up rising) | -17.32 | -15.12 | -20.42 |
| skew_up_reset_ps (upb rising minus up falling) | 4.27 | 1.85 | 7.13 |
| skew_dn_set_ps | -2.54 | 5.36 | -10.64 |
| skew_dn_reset_ps | -1.59 | -6.43 | 2.61 |
| power_uw (one zero-error cycle, pump gates included) | 140.0 | 126.4 | 179.4 |
| ref_rise_ps, fb_rise_ps (10 to 90 % at the pins) | 70.3, 75.4 | 84.8, 91.8 | 60.3, 63.4 |
| freq_err_up_on_pct (fb_clk at 90 MHz, five fb_clk cycles) | 39.1 | 39.5 | 26.7 |
| freq_err_dn_on_pct | 0.89 | 1.14 | 1.16 |

The frequency-error figures now average five fb_clk cycles, where the previous bench took ten (55.0 % up at tt). Up stays on for a growing share of each cycle and down only for the reset pulse, as before.

## Static offset

For each held pump output, the first three measured cycles run at 10 ps of reference delay, zero and -10 ps, and the net charge into out over each cycle is integrated. The offset is the pin error at which the charge crosses zero, by linear interpolation between the two points around the crossing.

| Corner | out (V) | charge_zero_fc | charge_slope_fc_per_ps | static_offset_ps |
|---|---|---|---|---|
| tt | 0.55 | 1.650 | 0.392 | -4.21 |
| tt | 0.85 | -0.761 | 0.378 | 2.01 |
| tt | 1.15 | -1.220 | 0.378 | 3.23 |
| slow | 0.55 | 1.528 | 0.320 | -4.77 |
| slow | 0.85 | -0.471 | 0.322 | 1.47 |
| slow | 1.15 | -1.210 | 0.316 | 3.84 |
| fast | 0.55 | 1.502 | 0.429 | -3.52 |
| fast | 0.85 | -1.380 | 0.450 | 3.06 |
| fast | 1.15 | -2.186 | 0.456 | 4.78 |

The static offset stays inside the 12 ps budget at every corner and voltage, and the reset pulse at slow is 134 ps against 150 ps. With the previous pump and bench the offsets were -3.9, 1.8 and 3.1 ps at tt and -5.1, 0.3 and 5.5 ps at slow.

At tt the charge slope near zero is about 0.38 fC/ps against the 252 uA pump current, 1.50 ps of full current for each ps of pin error. With a 4 ps time step the offsets agree with a 1.5 ps step within 0.3 ps and the charge slopes within 4.3 % (scratch runs of this deck with the previous pump, tt).
