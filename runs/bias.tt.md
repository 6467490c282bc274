# bias at tt

Command, run from /work/main on 2026-12-21:

    build/venv/bin/python tools/bench.py build/work/vco/vco.toml bias tt

The scratch configuration lists the project's cells and benches unchanged. Wall time 2 s, ngspice analysis time about 1.2 s. The same command at slow and fast wrote runs/bias.slow.txt and runs/bias.fast.txt. Every figure below comes from the schematic (netlists/bias.spice), with no layout.

## Devices

| MOSFETs | Varactors | MIM | Resistors | Wire capacitors |
|---|---|---|---|---|
| 19 | 0 | 2 | 7 | 7 |

## Loads

ibias_vco feeds the qvco_bias mirror, whose centre taps sit at 0.7 V. ibias_cmli and ibias_cmlq feed two cml_buf instances at a 1.1 V tank common mode, and ibias_cp feeds the cp block idling at code 2 into the lpf block. Each tap carries the 0.25 pF that qvco_core puts on it. At 8 us a 40 fC pulse is driven into vb1, about the charge that the four varactor gates on a tap return when the oscillation starts.

## Results

| Figure | tt | slow | fast |
|---|---|---|---|
| ibias_vco | 99.8 uA | 79.3 uA | 125.7 uA |
| ibias_cmli, ibias_cmlq | 50.6 uA | 40.2 uA | 63.7 uA |
| ibias_cp | 25.3 uA | 20.0 uA | 31.8 uA |
| vb0, vb1, vb2 | 0.450, 0.950, 1.450 V | 0.428, 0.903, 1.378 V | 0.472, 0.997, 1.522 V |
| bias supply power | 902 uW | 680 uW | 1192 uW |
| ibias_vco at 95 % after a 0 to vdd ramp of 1 us | 1.36 us from the ramp start | 1.49 us | 1.20 us |
| ibias_vco at 95 % after en rises | 0.56 us | 0.71 us | 0.40 us |
| vb1 kick | 22.9 mV | 22.5 mV | 23.1 mV |
| largest change of ibias_vco, ibias_cp, ibias_cml within 0.5 us of the kick | 0.0002, 0.0023, 0.0002 % | under 0.0001 % | 0.0010, 0.0071, 0.0000 % |

The ladder now runs at 320 uA, and the reference loop takes its 0.85 V from its own 20 uA divider. The bias supply power rose from 613 to 902 uW at tt for those two changes.

The same kick into the first-cut block, where vb1 was also the reference loop's input, gave a 23.8 mV kick and moved ibias_vco by 0.88 %, ibias_cp by 0.98 % and ibias_cml by 1.0 % (scratch run of the same bench on the earlier netlists/bias.spice, 2026-12-21).
