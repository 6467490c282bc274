# strongarm at tt

Command: `signoff sim signoff/donq.toml strongarm --corner tt`, run from /work/main on 2026-12-20.
Wall time 12.4 s, ngspice analysis time 10.2 s (elapsed 10.8 s).

Every figure below comes from the schematic (netlists/strongarm.spice), with no layout.

## Devices

| MOSFETs | Varactors | MIM | Resistors | Wire capacitors |
|---|---|---|---|---|
| 23 | 0 | 0 | 0 | 0 |

## Set-up

Two comparators share a 100 MHz clock from a clkinv_2. Each input is driven through 20 kohm of res_high_po, at common modes of 0.9 V and 0.85 V, and each output drives an inv_1. Every comparator makes eight decisions, each opposite to the one before: +1, -1, +0.5, -0.5, +1, -0.5, +0.5 and -1 mV.

## Results

| Figure | Value |
|---|---|
| dec_900 (p1 m1 p05 m05 p1b m05b p05b m1b) | 1 0 1 0 1 0 1 0 |
| dec_850 (same order) | 1 0 1 0 1 0 1 0 |
| wrong_decisions | 0 |
| delay_ps, clk to outp at vdd/2, worst | 1172.6 ps |
| kick_cm_mv, common-mode peak on 20 kohm | 841.2 mV |
| kick_diff_mv, differential peak on 20 kohm | 57.8 mV |
| kick_charge_fc, drawn from inp while evaluating | 20.9 fC |
| power_uw at 100 MHz | 18.6 uW |
