# div8_static at tt

Every figure here comes from the schematic.

```
signoff sim signoff/donq.toml div8_static --corner tt
```

| Item | Value |
|---|---|
| Date | 2026-12-20 |
| Wall time | 69 s |
| Analysis time | 7.6 s (ngspice "Total analysis time", five transients) |
| Block devices | 58 MOSFETs, no varactors, MIM, resistors or wire capacitors |
| Bench | clk at 800 MHz, a 30 ps pulse through two clkinv_2. rstb low to 5 ns, then high, then low again at 72 ns while out is high. Load: pfd fb input and 20 fF of estimated wire |
| Start | rstb = 0 from time zero |

| Figure | Value |
|---|---|
| div_ratio | 8 |
| duty_pct | 49.73 |
| out_in_reset_v (0.5 to 5 ns, clock running) | 2.2e-5 |
| reset_delay_ps (rstb to out, both at vdd/2) | 127.94 |
| out_after_reset_v (73 to 90 ns, clock running) | 2.2e-5 |
| power_uw (800 MHz) | 102.30 |

## Start after release

rstb rises 1/8, 3/8, 5/8 and 7/8 of a clock period after a rising edge of the clock source, in four separate runs. At 1/8 and 3/8 clk is high at the release, at 5/8 and 7/8 it is low. All four releases fall before the same clk edge. The first period runs between the first two rising edges of out, and the first-edge delay from the first rising clk edge after the release to the first rising edge of out, all at vdd/2.

| Release | first_period_ns | first_edge_delay_ns | first_edge_delay_clk | out_after_release_ns |
|---|---|---|---|---|
| 1/8 | 10.0002 | 4.19585 | 3.35668 | 5.22275 |
| 3/8 | 10.0002 | 4.19585 | 3.35668 | 4.91025 |
| 5/8 | 10.0002 | 4.19585 | 3.35668 | 4.59775 |
| 7/8 | 10.0002 | 4.19576 | 3.35661 | 4.28525 |

out rises on the fourth rising clk edge after the release, three clock periods plus 446 ps of ripple delay after the first, at every phase.
