# duty_det at tt

Command: `signoff sim signoff/donq.toml duty_det --corner tt`, run from /work/main on 2026-12-20.
Wall time 247.8 s, ngspice analysis time 244.7 s.

Every figure below comes from the schematic (netlists/duty_det.spice with netlists/strongarm.spice), with no layout.

## Devices

| MOSFETs | Varactors | MIM | Resistors | Wire capacitors |
|---|---|---|---|---|
| 0 | 0 | 4 | 5 | 0 |

## Set-up

Three phases at 3.2 GHz with duty near 48, 50 and 52 %, each from a pulse source through a clkinv_8 and a clkinv_16, loaded by three clkinv_2, 40 fF of wire and the detector. Each detector feeds a strongarm clocked at 100 MHz by a clkinv_2. A fourth phase steps by 0.2 % of duty at 60 ns through a 5.7 mV shift of its source level and is read against the 50 % phase. The duty used in each figure is the one measured at the detector's input.

## Results

| Figure | Value |
|---|---|
| duty_48_pct, duty_50_pct, duty_52_pct | 48.006, 49.994, 52.045 % |
| diff_48_mv, diff_50_mv, diff_52_mv (avg - mid) | -36.42, -0.68, +36.29 mV |
| slope_mv_per_pct | 18.00 mV per % |
| offset_pct | -0.032 % (detector -0.0004 %, edges -0.031 %) |
| ripple_mv at the comparator's sampling instant | 0.355 mV (0.020 % of duty) |
| decision_48, decision_50, decision_52 | 0, 0, 1 |
| step_pct, step_mv | 0.205 %, 3.20 mV |
| settle_ns after the step, to 0.1 % of duty | 14.9 ns |
| power_uw of the detector at 3.2 GHz | 71.2 uW |

The ripple is under the 0.9 mV budget and the step settles well inside the 40 ns decision window.
