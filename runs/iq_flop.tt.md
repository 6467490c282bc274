# iq_flop at tt

Command: `signoff sim signoff/donq.toml iq_flop --corner tt`, run from /work/main on 2026-12-20.
Wall time 125.5 s (elapsed 124.1 s). The deck reruns the transient 22 times with alterparam and reset, and most of the wall time goes to reloading the circuit. ngspice reports 4.6 s of analysis for the last run alone.

Every figure below comes from the schematic (netlists/iq_flop.spice), with no layout.

## Devices

| MOSFETs | Varactors | MIM | Resistors | Wire capacitors |
|---|---|---|---|---|
| 27 | 0 | 0 | 0 | 0 |

## Set-up

Four phases at 3.2 GHz, each from a pulse source through a clkinv_8 and a clkinv_16, loaded by three clkinv_2, 40 fF of wire and a duty_det. The flop has clk = clk0, d = clk270 and dref = clk90, and q drives an inv_1. The lead of clk90 and clk270 on clk0 is +78.125 ps for I ahead and -78.125 ps for Q ahead. The sampling point is found by bisection on the lead between -70 and +70 ps, reading q at the fifth clk0 edge, once with q starting low and once high.

## Results

| Figure | Value |
|---|---|
| q_i_lead | 1 |
| q_q_lead | 0 |
| decision_ps, clk0 to rnb at vdd/2 | 92.3 ps |
| power_uw at 3.2 GHz | 239.6 uW |
| sweep_ends_ok | 1 |
| flip_q_low_ps, clk0 at vdd/2 to the d and dref crossing | 3.70 ps |
| flip_q_high_ps | 3.70 ps |
| flip_resolution_ps | 0.55 ps |
| aperture_ps | 3.70 ps |
