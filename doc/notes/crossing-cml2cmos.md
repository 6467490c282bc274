# cml2cmos loses its output at ss and -40 C

At the ss_cold crossing (ss, 1.71 V, -40 C, res and cap high) the converters no longer make a rail-to-rail 3.2 GHz clock at the lower trim codes, and the trim can't bring the duty up to 50 %. In the duty bench the phases come out as pulses of a few percent, and one of them has no edge at all.

## Seen

In the cml2cmos bench at ss_cold, clk0 has no edge at codes 0 and 16, so their measures find nothing and signoff voids the run. The duty at each code (runs/crossings.md, schematic):

| Code | Duty at ss_cold | tt |
|---|---|---|
| 0 | no edge | 43.35 % |
| 16 | no edge | 46.80 % |
| 31 | 21.05 % | 49.84 % |
| 32 | 22.88 % | 50.04 % |
| 33 | 24.65 % | 50.24 % |
| 48 | 41.40 % | 53.19 % |
| 63 | 48.88 % | 56.16 % |

The step between codes is 1.8 % against 0.20 % at tt. The other three crossings reach 50 % inside the trim range (runs/crossings.md). The bench drives the buffer with the tank waveform of tt at every corner. The duty bench, which takes the corner's own tank (0.609 V on each node at ss_cold, in band 0 at 3.210 GHz), was run once at ss_cold with the nominal sample (`signoff sim` on a copy of crossings/donq.toml with `duty --corner ss_cold -j 1 --samples 0`, 122.7 s of CPU, not part of runs/crossings.md). At the start code (32) the phases were high for 8 to 26 ps of each 312.5 ps cycle. The trim search ended at code 63 on all four phases, so every phase read below 50 % at every code, and the run at those codes found a phase without a rising edge, so the bench stopped with a failed measure. duty_trimmed can't hold there.

## Cause

Each input inverter (xinap, xinan and xinbp, xinbn) rests at the trip point of the replica inverter, and the buffer swing moves its gate by about 0.32 V either side. At ss and -40 C the two thresholds add up to nearly the supply. In a scratch copy of the ss_cold deck at code 32, xinbn reads a threshold of 0.816 V and xinbp 0.857 V, while gb rests at 0.775 V, so the NMOS sits 0.04 V below its threshold and the PMOS 0.08 V above it. At tt the same figures are 0.736 V, 0.639 V and 0.841 V, which leaves 0.43 V of combined overdrive against 0.04 V at ss_cold. pb then swings only from 0 to 1.39 V and clk0 from 0 to 1.13 V at code 32, and the driver swallows the short pulses.

## Fix

The netlists are unchanged here. A scratch copy of the ss_cold and tt decks with the three NMOS of the input inverters and the replica (xinan, xinbn, xrepn) as nfet_01v8_lvt, same sizes, gave the time that clk0 spends above vdd/2 as follows.

| Code | ss_cold, present | ss_cold, lvt NMOS | tt, present | tt, lvt NMOS |
|---|---|---|---|---|
| 32 | 23.4 % (peak 1.13 V) | 41.8 % (peak 1.70 V) | 49.9 % | 50.5 % |
| 63 | 49.1 % | 51.4 % | | |

With the lvt NMOS the output is rail to rail again at ss_cold, and 50 % lies just inside the top of the trim range there. The change moves the trip point, so the replica's PMOS share, the trim centre and the step must be set again at every corner, and the converters' mismatch must be checked in the qbuf bench, since quad_err at slow is already missed on it. An lvt PMOS would add more headroom but needs L = 0.35 um and has not been tried. We propose the lvt NMOS as the first attempt.
