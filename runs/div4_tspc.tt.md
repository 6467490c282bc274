# div4_tspc at tt

Every figure here comes from the schematic.

```
signoff sim signoff/donq.toml div4_tspc --corner tt
```

| Item | Value |
|---|---|
| Date | 2026-12-20 |
| Wall time | 95 s |
| Analysis time | 10.7 s (ngspice "Total analysis time"; the rest is the reset between sweep points) |
| Block devices | 24 MOSFETs, no varactors, MIM, resistors or wire capacitors |
| Bench | clk from a 30 ps pulse through clkinv_2 and clkinv_4. Load: div8_static, with 20 fF of estimated wire on its output |
| Start | `.ic v(xdut.q1)=0 v(xdut.q2)=0`, divide-by-8 in reset for the first 1 ns |

| Figure | Value |
|---|---|
| div_ratio_300 to div_ratio_500 (3.00 to 5.00 GHz, 0.25 GHz steps) | 4 at all nine points |
| fmax_ghz | 5 (top of the sweep) |
| power_div4_mw (3.2 GHz) | 0.2017 |
| power_div8_mw (3.2 GHz input) | 0.0968 |
| power_path_mw | 0.2985 |

The ratio is eight output periods over 32 input periods, measured after 20 input cycles. Power is averaged over 32 input cycles, one whole divide-by-8 period.
