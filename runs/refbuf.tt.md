# refbuf at tt

Every figure here comes from the schematic.

```
signoff sim signoff/donq.toml refbuf --corner tt
```

| Item | Value |
|---|---|
| Date | 2026-12-20 |
| Wall time | 6 s |
| Analysis time | 3.48 s (ngspice "Total analysis time") |
| Block devices | 4 MOSFETs, no varactors, MIM, resistors or wire capacitors |
| Bench | 0 to vdd pulse at 100 MHz with 200 ps edges, 50 ohm, 1 pF of pad and wire. Load: pfd ref input and 20 fF of estimated wire |

| Figure | Value |
|---|---|
| delay_rise_ps | 121.39 |
| delay_fall_ps | 124.22 |
| duty_shift_ps | 2.83 |
| out_rise_ps (10 to 90 %) | 70.17 |
| out_fall_ps (10 to 90 %) | 50.70 |
| pad_rise_ps (10 to 90 %) | 192.73 |
| power_uw | 15.48 |

Delays are from the pad to the detector input at vdd/2, in the third reference period.
