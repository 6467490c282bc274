# refbuf at tt, slow and fast

Every figure here comes from the schematic. The raw figures of each corner are in runs/refbuf.tt.txt, runs/refbuf.slow.txt and runs/refbuf.fast.txt.

```
build/venv/bin/python tools/bench.py signoff/donq.toml refbuf CORNER
```

| Item | Value |
|---|---|
| Date | 2026-12-21 |
| Block devices | 4 MOSFETs, no varactors, MIM, resistors or wire capacitors |
| Bench | 0 to vdd pulse at 100 MHz with 200 ps edges, 50 ohm, 1 pF of pad and wire. Load: pfd ref input and 20 fF of estimated wire |

| Corner | Wall (s) | ngspice analysis (s) | ngspice elapsed (s) | Process user CPU (s) |
|---|---|---|---|---|
| tt | 6 | 4.0 | 4.3 | 4.2 |
| slow | 5 | 3.6 | 4.0 | 4.4 |
| fast | 5 | 3.8 | 4.2 | 4.6 |

The bench is unchanged. Its previous record gave 6 s wall and 3.48 s of analysis at tt.

| Figure | tt | slow | fast |
|---|---|---|---|
| delay_rise_ps | 121.46 | 148.08 | 99.93 |
| delay_fall_ps | 124.25 | 145.27 | 103.51 |
| duty_shift_ps | 2.79 | -2.81 | 3.58 |
| out_rise_ps | 70.08 | 101.86 | 52.21 |
| out_fall_ps | 50.69 | 72.21 | 39.11 |
| pad_rise_ps | 192.73 | 223.33 | 176.28 |
| power_uw | 15.48 | 14.33 | 16.86 |

Delays are from the pad to the detector input at 0.9 V, in the third reference period. Edges are between 0.18 and 1.62 V, which is 10 to 90 % at tt only.
