# div4_tspc at tt, slow and fast

Every figure here comes from the schematic. The raw figures of each corner are in runs/div4_tspc.tt.txt, runs/div4_tspc.slow.txt and runs/div4_tspc.fast.txt.

```
build/venv/bin/python tools/bench.py build/work/pump/pump.toml div4_tspc CORNER
```

The configuration was a scratch copy of signoff/donq.toml whose div4_tspc entry has `may_fail = ["first", "last"]`, because the sweep's top point fails at slow by design and its two measures find nothing there.

| Item | Value |
|---|---|
| Date | 2026-12-21 |
| Block devices | 24 MOSFETs, no varactors, MIM, resistors or wire capacitors |
| Bench | clk from a 30 ps pulse through clkinv_2 and clkinv_4. Load: div8_static, with 20 fF of estimated wire on its output |
| Start | `.ic v(xdut.q1)=0 v(xdut.q2)=0`, divide-by-8 in reset for the first 1 ns |
| Runs | one 15 ns run at 3.2 GHz for power, then eight runs of 32 input cycles with the clock source changed by alter. Time step at most 4 ps |

| Corner | Wall (s) | ngspice analysis (s) | ngspice elapsed (s) | Process user CPU (s) |
|---|---|---|---|---|
| tt | 25 | 22.5 | 23.2 | 20.0 |
| slow | 18 | 16.6 | 17.0 | 17.6 |
| fast | 26 | 23.4 | 24.0 | 21.4 |

The machine was shared with other runs. The previous bench, nine points after alterparam and reset, took 95 s wall at tt, and 67.1 s of user CPU on 2026-12-21.

| Figure | tt | slow | fast |
|---|---|---|---|
| div_ratio_300 to div_ratio_550 (3.0 to 5.5 GHz, 0.5 GHz steps) | 4 | 4 | 4 |
| div_ratio_600 (6.0 GHz) | 4 | 0 | 4 |
| div_ratio_4485mhz (1.15 times a 3.9 GHz top band) | 4 | 4 | 4 |
| fmax_ghz | 6 (top of the sweep) | 5.5 | 6 (top of the sweep) |
| power_div4_mw (3.2 GHz) | 0.202 | 0.188 | 0.215 |
| power_div8_mw (3.2 GHz input) | 0.100 | 0.090 | 0.113 |
| power_path_mw | 0.302 | 0.279 | 0.327 |

The ratio is four output periods over 16 input periods, from the second rising edge after 8 input cycles. 0 means the divider gave fewer than six edges. Power is averaged over 32 input cycles, one whole divide-by-8 period, from 5 ns.

At slow the divider toggles at 5.5 GHz and fails at 6.0 GHz, so it has at least 1.23 times the 4.485 GHz it must reach. At tt and fast it divides at 6.0 GHz, 1.34 times.
