# pfd at tt

Every figure here comes from the schematic.

```
signoff sim signoff/donq.toml pfd --corner tt
```

| Item | Value |
|---|---|
| Date | 2026-12-20 |
| Wall time | 819 s |
| Analysis time | 214.1 s (ngspice "Total analysis time", twelve transients) |
| Block devices | 54 MOSFETs, no varactors, MIM, resistors or wire capacitors |
| Bench | ref through refbuf from a 0 to vdd source with 200 ps edges, 50 ohm and 1 pF. fb_clk from div8_static clocked at 800 MHz (720 MHz for the frequency-error run) through two clkinv_2. 20 fF of estimated wire on each input. Load: cp at its 250 uA code, fed by bias, with out held by a source (0.85 V except in the offset runs) |
| Start | `.ic v(xpfd.uqb)={vdd} v(xpfd.dqb)={vdd}`, the idle state with both outputs low, and the pump's dump node at the held voltage. The divider is released from reset at 1 ns (8.5 ns in the frequency-error run). A 12 ns run first sets the reference edges onto fb_clk |

Phase error is fb_clk minus ref at the detector pins, at vdd/2, so a positive error means ref leads. Widths are at vdd/2.

| Nominal error | phase_err_ps | up_width_ps | dn_width_ps |
|---|---|---|---|
| -200 | -200.00 | 94.53 | 309.91 |
| -100 | -100.01 | 93.66 | 208.75 |
| -50 | -50.01 | 92.48 | 155.76 |
| -20 | -20.01 | 94.40 | 123.20 |
| 0 | 0.00 | 102.87 | 105.11 |
| 20 | 20.01 | 121.26 | 97.28 |
| 50 | 50.01 | 153.94 | 95.74 |
| 100 | 100.01 | 206.72 | 96.97 |
| 200 | 200.01 | 307.68 | 97.84 |

| Figure | Value |
|---|---|
| reset_pulse_ps (mean of up and dn at zero error) | 103.99 |
| width_diff_zero_ps | -2.24 |
| up_delay_ps (ref to up, ref leading by 200 ps) | 152.71 |
| dn_delay_ps (fb to dn, fb leading by 200 ps) | 153.57 |
| path_diff_ps | -0.86 |
| gain_20 (slope of up minus dn width, -20 to +20 ps) | 1.319 |
| gain_200 (same, -200 to +200 ps) | 1.063 |
| skew_up_set_ps (upb falling minus up rising) | -17.23 |
| skew_up_reset_ps (upb rising minus up falling) | 4.19 |
| skew_dn_set_ps | -2.54 |
| skew_dn_reset_ps | -1.53 |
| power_uw (one zero-error cycle, pump gates included) | 139.9 |
| ref_rise_ps, fb_rise_ps (10 to 90 % at the pins) | 70.15, 75.24 |
| freq_err_up_on_pct (fb_clk at 90 MHz, ten fb_clk cycles) | 55.02 |
| freq_err_dn_on_pct | 0.89 |

## Static offset

For each held pump output, three runs place the first measured reference edge 10 ps late, on time and 10 ps early against fb_clk, and the net charge into out over that reference cycle is integrated. The offset is the pin error at which the charge crosses zero, by linear interpolation between the two runs around the crossing.

| out (V) | charge_zero_fc (at zero error) | charge_slope_fc_per_ps | static_offset_ps |
|---|---|---|---|
| 0.55 | 1.459 | 0.3702 | -3.94 |
| 0.85 | -0.659 | 0.3658 | 1.80 |
| 1.15 | -1.141 | 0.3674 | 3.11 |

A charge slope of 0.366 fC/ps against the 248 uA pump current is 1.47 ps of full current for each ps of pin error near zero.

## Slow corner

The same deck at the slow corner (`signoff sim signoff/donq.toml pfd --corner slow`, schematic, 776 s wall, 208.3 s analysis) gave:

| Figure | Value |
|---|---|
| reset_pulse_ps | 134.34 |
| width_diff_zero_ps | -3.36 |
| path_diff_ps (up 196.98, dn 197.55) | -0.57 |
| gain_20, gain_200 | 1.370, 1.095 |
| skew_up_set_ps, skew_up_reset_ps | -15.06, 1.74 |
| skew_dn_set_ps, skew_dn_reset_ps | 5.39, -6.36 |
| static_offset_ps at 0.55, 0.85, 1.15 V | -5.05, 0.30, 5.45 |
| power_uw | 126.3 |
| ref_rise_ps, fb_rise_ps | 84.68, 91.67 |
