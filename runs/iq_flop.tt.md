# iq_flop at tt

Command: `signoff sim build/work/quad/quad.toml iq_flop --corner tt --samples 0 -j 1`, run from /work/main on 2026-12-21. The configuration is a scratch copy of signoff/donq.toml with the same iq_flop bench. CPU 29.8 s (user and system), ngspice elapsed 28.7 s, for 18 transients of 2.05 ns at a 3 ps step.

Every figure below comes from the schematic (netlists/iq_flop.spice), with no layout.

## Devices

| MOSFETs | Varactors | MIM | Resistors | Wire capacitors |
|---|---|---|---|---|
| 27 | 0 | 0 | 0 | 0 |

## Set-up

clk0, clk90 and clk270 at 3.2 GHz, each from a pulse source through a clkinv_8 and a clkinv_16, loaded by three clkinv_2, 40 fF of wire and a duty_det. The flop has clk = clk0, d = clk270 and dref = clk90, and q drives an inv_1. The lead of clk90 and clk270 on clk0 is +78.125 ps for I ahead and -78.125 ps for Q ahead. The sampling point is found by bisection on the lead between those two runs, eight steps, reading q at the fifth clk0 edge, once with q starting low and once high (doc/notes/iq_flop-bench-cpu.md).

## Results

| Figure | Value |
|---|---|
| q_i_lead | 1 |
| q_q_lead | 0 |
| decision_ps, clk0 to rnb at vdd/2 | 92.3 ps |
| power_uw at 3.2 GHz | 240.0 uW |
| sweep_ends_ok | 1 |
| flip_q_low_ps, clk0 at vdd/2 to the d and dref crossing | 3.62 ps |
| flip_q_high_ps | 3.62 ps |
| flip_resolution_ps | 0.60 ps |
| aperture_ps | 3.62 ps |

The run before the CPU trim (2026-12-20, 22 transients of 2.3 ns at 2 ps, four phases) read an aperture of 3.70 ps to 0.55 ps and took 125.5 s of wall time.
