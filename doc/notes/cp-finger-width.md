# Up current 8.5 % under down

- Seen: the first scratch pump (schematic, tt) gave 228 uA up against 249 uA down at 0.85 V.
- Cause: two errors added up. The weak up switches left the up source only 0.5 V (see cp-pfet-threshold.md), and the 1:10 mirrors set their ratio by total width, with a single 4.8 um diode against four 12 um output fingers, so the narrow-width shift of the threshold moved the ratio. In the final pump, 12 um output fingers alone raise up by 2.4 %.
- Fix: wider switches, and every finger of a ratio the same width, 4.8 um in the PMOS mirror, 4 um in the NMOS mirror and 2 um in the code setting.
