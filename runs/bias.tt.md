# bias at tt

Command: `signoff sim signoff/donq.toml bias --corner tt`, run from /work/main on 2026-12-20.
Wall time 4.7 s, ngspice analysis time 2.8 s (elapsed 3.3 s).

Every figure below comes from the schematic (netlists/bias.spice), with no layout.

## Devices

| MOSFETs | Varactors | MIM | Resistors | Wire capacitors |
|---|---|---|---|---|
| 18 | 0 | 1 | 5 | 7 |

## Loads

ibias_cmli and ibias_cmlq feed two cml_buf instances at a 1.1 V tank common mode, and ibias_cp feeds the cp block idling at code 2 into the lpf block. netlists/qvco_bias.spice did not exist, so ibias_vco sinks from a pfet_01v8_lvt diode of W = 40 um, L = 1 um.

## Results

These come from the run after the tap ladder went from 20 to 160 uA (doc/notes/bias-tap-recovery.md), through `make bench BLOCK=bias CORNER=tt` (runs/bias.tt.txt).

| Figure | Value |
|---|---|
| ibias_vco | 100.3 uA |
| ibias_cmli, ibias_cmlq | 50.6 uA each |
| ibias_cp | 25.3 uA |
| vb0, vb1, vb2 | 0.547, 0.852, 1.156 V |
| bias supply power | 613 uW |
| power beyond the delivered currents | 385 uW |
| ibias_vco at 95 % after a 0 to 1.8 V ramp of 1 us | 1.33 us from the ramp start |
| ibias_cp at 95 % after the same ramp | 1.33 us |
| currents 1.9 us after en falls | ibias_vco -0.0005 uA, ibias_cmli 0.004 uA, ibias_cp 0.005 uA |
| bias supply 1.9 us after en falls | 0.014 uA |
| ibias_vco and ibias_cp at 95 % after en rises | 0.51 us, 0.51 us |

The ladder lengths were scaled from the 20 uA ladder and not trimmed, so the taps sit 2.5 mV low, 1.5 mV high and 5.6 mV high against 0.55, 0.85 and 1.15 V.
