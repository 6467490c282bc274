# Bias loop started late after the supply ramp

- Seen: with the start-up device as nfet_01v8 W = 1 um, L = 0.5 um, a scratch simulation of the schematic at tt reached the bias currents 0.66 us after a 1 us supply ramp had ended.
- Cause: the 3 pF compensation capacitor ties pbias to vdd, so pbias follows the ramp and the loop sits in its zero-current state until the start-up device pulls it down. With 0.85 V on its gate and a 0.6 V threshold, that device passed only a few microamperes into more than 4 pF.
- Fix: the start-up device is nfet_01v8_lvt of the same size. The loop now reaches 95 % 0.34 us after the ramp (runs/bias.tt.md, schematic).
