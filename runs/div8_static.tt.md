# div8_static at tt, slow and fast

Every figure here comes from the schematic. The raw figures of each corner are in runs/div8_static.tt.txt, runs/div8_static.slow.txt and runs/div8_static.fast.txt.

```
build/venv/bin/python tools/bench.py signoff/donq.toml div8_static CORNER
```

| Item | Value |
|---|---|
| Date | 2026-12-21 |
| Block devices | 58 MOSFETs, no varactors, MIM, resistors or wire capacitors |
| Bench | clk at 800 MHz, a 30 ps pulse through two clkinv_2. rstb low to 5 ns, then high, then low again at 42 ns while out is high. Load: pfd fb input and 20 fF of estimated wire |
| Start | rstb = 0 from time zero |
| Runs | one 55 ns run, then eleven 20 ns release runs with the reset source changed by alter. Time step at most 10 ps |

| Corner | Wall (s) | ngspice analysis (s) | ngspice elapsed (s) | Process user CPU (s) |
|---|---|---|---|---|
| tt | 50 | 47.7 | 48.4 | 39.7 |
| slow | 49 | 46.6 | 47.2 | 37.8 |
| fast | 53 | 50.3 | 51.2 | 43.8 |

The machine was shared with other runs. The previous bench, with four release runs after alterparam and reset, took 69 s wall at tt (7.6 s of analysis counted after the last reset only), and 41.4 s of user CPU on 2026-12-21.

| Figure | tt | slow | fast |
|---|---|---|---|
| div_ratio | 8 | 8 | 8 |
| duty_pct | 49.73 | 49.67 | 49.84 |
| out_in_reset_v (0.5 to 5 ns, clock running) | 2.0e-5 | 2.4e-5 | 2.1e-5 |
| reset_delay_ps (rstb to out, both at 0.9 V) | 128.01 | 165.13 | 101.26 |
| out_after_reset_v (43 to 55 ns, clock running) | 2.0e-5 | 2.4e-5 | 2.1e-5 |
| power_uw (800 MHz) | 101.8 | 91.9 | 114.3 |

## Start after release

Each release is one run. The tag gives the release against clk: 1 and 5 are 1/8 and 5/8 of a period after a rising edge of the clock source (clk high and low at the release), m20 and m5 are 20 and 5 ps before a rising clk edge at the divider pin, p5 and p20 are 5 and 20 ps after it. to_clk_edge_ps is the measured time from the nearest rising clk edge to the rstb crossing, both at vdd/2. The first-edge delay runs from the first rising clk edge after the release to the first rising edge of out, in clk periods. The first period is between the first two rising edges of out.

| Release | to_clk_edge_ps (tt) | first_edge_delay_clk tt / slow / fast | first_period_ns tt / slow / fast |
|---|---|---|---|
| 1 | 222.8 | 3.357 / 3.478 / 3.269 | 10.0002 / 10.0000 / 10.0002 |
| 5 | -402.2 | 3.357 / 3.478 / 3.269 | 10.0002 / 10.0000 / 10.0002 |
| m20 | -20.1 | 4.357 / 4.478 / 4.269 | 10.0002 / 10.0000 / 10.0002 |
| m5 | -5.1 | 4.357 / 4.478 / 4.269 | 10.0002 / 10.0000 / 10.0002 |
| p5 | 4.9 | 3.357 / 3.478 / 3.269 | 10.0002 / 10.0000 / 10.0002 |
| p20 | 19.9 | 3.357 / 3.478 / 3.269 | 10.0002 / 10.0000 / 10.0002 |

A release 20 or 5 ps before a clk edge is too late for that edge, and out comes one clk period later than for an early release. The recovery window was then bisected in five runs between 100 and 20 ps before the edge:

| Figure | tt | slow | fast |
|---|---|---|---|
| release_boundary_early_ps (edge taken) | -57.5 | -75 | -40 |
| release_boundary_late_ps (edge left) | -55 | -72.5 | -37.5 |
| release_period_min_ns (every release run) | 10.0002 | 10.0000 | 10.0002 |

The shortest first period into the detector over all release cases and corners is 10.0 ns, eight clk periods.
