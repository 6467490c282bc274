# cml2cmos loses its output at ss and -40 C

At the ss_cold crossing (ss, 1.71 V, -40 C, res and cap high) the converter does not make a rail-to-rail 3.2 GHz clock at the lower trim codes, and the trim can't bring the duty up to 50 %. lvt NMOS in the input inverters and the replica let the duty bench trim every phase to 50 % at ss_cold and at the three sign-off corners, but each of the three variants below upset the operating point of a deck that holds the whole oscillator and all six converters, and all three were withdrawn. Attempt 1 came back later with the keeper latch started by `.ic` in every deck, and it is the present converter (see the end of this note).

## Seen

With the present converter, in the cml2cmos bench at ss_cold, clk0 had no edge at codes 0 and 16, so their measures found nothing and signoff voided the run. The duty at each code (crossing run before the change, schematic):

| Code | Duty at ss_cold | tt |
|---|---|---|
| 0 | no edge | 43.35 % |
| 16 | no edge | 46.80 % |
| 31 | 21.05 % | 49.84 % |
| 32 | 22.88 % | 50.04 % |
| 33 | 24.65 % | 50.24 % |
| 48 | 41.40 % | 53.19 % |
| 63 | 48.88 % | 56.16 % |

The step between codes was 1.8 % against 0.20 % at tt. The other three crossings reached 50 % inside the trim range. The bench drives the buffer with the tank waveform of tt at every corner. The duty bench, which takes the corner's own tank (0.609 V on each node at ss_cold, in band 0 at 3.210 GHz), was run once at ss_cold with the nominal sample (`signoff sim` on a copy of crossings/donq.toml with `duty --corner ss_cold -j 1 --samples 0`, 122.7 s of CPU). At the start code (32) the phases were high for 8 to 26 ps of each 312.5 ps cycle. The trim search ended at code 63 on all four phases, and the run at those codes found a phase without a rising edge, so the bench stopped with a failed measure.

## Cause

Each input inverter (xinap, xinan and xinbp, xinbn) rests at the trip point of the replica inverter, and the buffer swing moves its gate by about 0.32 V either side. At ss and -40 C the two thresholds add up to nearly the supply. In a scratch copy of the ss_cold deck at code 32, xinbn read a threshold of 0.816 V and xinbp 0.857 V, while gb rested at 0.775 V, so the NMOS sat 0.04 V below its threshold and the PMOS 0.08 V above it. At tt the same figures are 0.736 V, 0.639 V and 0.841 V, which leaves 0.43 V of combined overdrive against 0.04 V at ss_cold. pb then swung only from 0 to 1.39 V and clk0 from 0 to 1.13 V at code 32, and the driver swallowed the short pulses.

## How the attempts were judged

Every run takes the schematics of the cells, except that the duty and qbuf benches and the operating point check take the extracted qvco_core (fingers merged). Runs use the nominal sample and one thread unless stated. An attempt is kept only if it passes all of these:

- The duty bench holds duty_trimmed (49 to 51 %) at tt, slow, fast and ss_cold: `signoff sim signoff/donq.toml duty --corner CORNER -j 1 --samples 0`, and for ss_cold the same on a copy of crossings/donq.toml.
- quad_err at slow is no worse than with the present converter: `signoff sim signoff/donq.toml qbuf --corner slow -j 1 --samples 0`. The present converter reads 0.9862° there (worst of the four cases, 65.4 s of CPU).
- The whole IP's operating point stays as it was. A scratch check outside the repository rebuilds the cells of the last CI run with the candidate cell. It runs tloop's first operating point at tt with source stepping only, as benches/tloop.sp sets it, and the model bench's filter deck (.op, then .ac) at tt, slow and fast. With the present converter, tloop's source stepping completes in 5.5 s, and the filter deck takes 6.7 s at tt, 10.8 s at slow (dynamic gmin stepping) and 53.9 s at fast, where source stepping completes after both gmin methods fail.

The cml2cmos bench was run at ss_cold with `signoff sim` on a copy of crossings/donq.toml (`cml2cmos --corner ss_cold -j 1 --samples 0`) and at tt, slow and fast from signoff/donq.toml, each with its own --out.

## Attempts

| | Attempt 1 | Attempt 2 | Attempt 3 |
|---|---|---|---|
| Change | xinan, xinbn, xrepn as nfet_01v8_lvt, same sizes | attempt 1 with xrepn at 2.2 um | attempt 1 with xdrv2p at 20 um and xdrv2n at 7.8 um |
| cml2cmos at ss_cold, code 0, 16, 32, 48, 63 | 6.46, 33.04, 41.69, 46.96, 51.21 % | 14.62, 36.14, 43.92, 49.19, 53.74 % | no edge, 30.20, 41.80, 47.83, 52.42 % |
| Step at ss_cold, code 31 to 32 and 32 to 33 | 0.387, 0.377 % | 0.374, 0.366 % | 0.471, 0.454 % |
| duty_trim_pct at tt (codes) | 50.008 to 50.093 % (27, 28) | not run | 49.911 to 50.042 % (24) |
| duty_trim_pct at slow (codes) | 49.788 to 49.941 % (35, 36) | not run | 49.577 to 49.926 % (35, 36) |
| duty_trim_pct at fast (codes) | 50.071 to 50.142 % (25, 26) | not run | 49.984 to 50.090 % (24, 25) |
| duty_trim_pct at ss_cold (codes) | 50.215 to 50.563 % (59, 60) | 50.168 to 50.289 % (51, 52) | 50.061 to 50.472 % (56) |
| quad_err_deg at slow, nominal | 0.9997 | 1.0030 | 0.9758 |
| tloop operating point at tt | source stepping, 5.8 s | source stepping failed, transient operating point stopped after 138 s | source stepping, 4.4 s |
| Filter deck at tt, slow, fast | 7.2, 11.7, 57.3 s | 6.7, 10.1, 46.1 s | 6.1, 10.9, 59.4 s |
| qbuf at fast | sample 1 not finished in 400 s (scratch deck) | not run | samples 1 and 2 stalled in the transient operating point, nominal sample not finished in 400 s (scratch deck) |
| Result | withdrawn | withdrawn | withdrawn |

Each duty run took 110 to 131 s of CPU, each cml2cmos run 102 to 131 s and each qbuf run 54 to 69 s. In all three attempts the filter deck at fast no longer completes source stepping and finds its point through ngspice's transient operating point, in about the time the present converter needs.

### Attempt 1: lvt NMOS

With the input and replica NMOS as lvt the thresholds leave overdrive at ss and -40 C again, and the replica follows the inverters, so the gates still rest at the new trip point. At ss_cold every code from 0 up has an edge, the step falls from 1.8 to 0.38 %, and the duty bench trims all four phases to 50 %. The converter is 11 ps faster at slow (170.0 ps against 181 ps) and takes 1.59 mW at tt against 1.53 mW.

It was withdrawn because quad_err at slow rose from 0.9862 to 0.9997°. The clk0 to clk90 skew rose by 0.013 to 0.018° in all four cases while the tank and buffer figures moved by under 0.003°, so the change comes from the converters. The trim at ss_cold also ended at codes 59 and 60, which leaves little room for mismatch. A later scratch run showed that it also stalls the qbuf deck at fast (attempt 3).

### Attempt 2: replica NMOS at 2.2 um

A weaker PMOS share in the replica lowers vtrim and raises the duty at every code, which moves the ss_cold trim down from the top of the range. In scratch runs of the cml2cmos bench (codes 0 to 63 at ss_cold, 0 to 48 at tt), xrepn at 2.2 um raised code 32 by 2.2 % at ss_cold and 1.2 % at tt, about 6 and 7.5 codes. xrepp at 2.2 um (nf = 2) raised it by only 0.65 % at ss_cold and 0.74 % at tt, so the NMOS was widened. Code 0 at ss_cold then reads 14.6 %, and the duty bench trims there at codes 51 and 52.

It was withdrawn because tloop's first operating point failed source stepping (singular matrix at xip.xvco.xcore.x23.p2, as in every run, then source stepping failed) and its transient operating point was still running after 138 s, where the present converter needs 5.5 s. That run was stopped. quad_err at slow read 1.0030°. The duty bench was not run at tt, slow and fast.

### Attempt 3: attempt 1 with a wider output stage

The nominal quad error at slow comes mostly from the iq_flop data inputs on clk90 and clk270 (qbuf-converter-mismatch.md), which the output stage drives. Both output devices are 11 % wider, at the same ratio (xdrv2p 20 um with nf = 4, xdrv2n 7.8 um with nf = 2), so the extra load costs less delay. quad_err at slow fell to 0.9758°, against 0.9862° for the present converter.

The larger output stage loads o2, so at ss_cold the shortest pulse, at code 0, is swallowed again in the cml2cmos bench. Two other sizes were run only in that bench at ss_cold (scratch, codes 0 and 16). With the output stage 5 % wider (19 and 7.4 um) code 0 had no edge either and code 16 read 31.8 %. With the first driver stage also 11 % wider (5.5 and 2.8 um) code 16 fell to 25.4 %.

With the eight mismatch samples (`signoff sim signoff/donq.toml qbuf --corner slow --samples 8 -j 1` with its own --out, extracted core, 522 s of CPU) quad_err at slow reads 0.24 to 3.86° over the 32 cases, worst at sample 5. The last CI run read 6.04° there with the present converter, at sample 1 (runs/signoff.ci.txt), where attempt 3 reads 1.89°. The kit gives the lvt NMOS a threshold sigma of 5.456 mV over the square root of the area in um², without the short-channel factor of the standard NMOS, so xinbn's sigma falls from 9.8 to 9.1 mV and xrepn's from 12.2 to 10.5 mV. The larger overdrive and the 11 ps shorter delay at slow should account for the rest, but the shares were not measured again.

The duty bench was also run with the eight mismatch samples at the sign-off corners (`signoff sim signoff/donq.toml duty --corner CORNER --samples 8 -j 2` with its own --out):

| Corner | duty_trimmed over 32 phases | Trim codes | CPU |
|---|---|---|---|
| tt | 49.486 to 50.589 % | 15 to 37 | 926 s |
| slow | 49.367 to 50.461 % | 26 to 49 | 939 s |
| fast | 49.534 to 50.546 % | 15 to 36 | 1126 s |

The present converter read 49.639 to 50.636 %, 49.353 to 50.468 % and 49.712 to 50.615 % on the same seeds (runs/duty.{tt,slow,fast}.txt).

On a scratch copy of the fast filter deck with the pump_mirror fault applied to cp, the present converter and attempt 3 both fail source stepping and finish through the transient operating point, in 55.8 s and 63.3 s.

Attempt 3 went into the netlist and was withdrawn when the qbuf bench at fast was run with the eight samples (`signoff sim signoff/donq.toml qbuf --corner fast --samples 8 -j 2` with its own --out). Samples 1 and 2 passed their first operating point, then failed source stepping on a later one (singular matrix at xvco.xcore.x28.p2 and x53.p2) and sat in ngspice's transient operating point. Both were stopped after 6 min 22 s of CPU. With the present converter every operating point of these samples completes source stepping in the last CI run, and a sample takes about 37 s (runs/qbuf.fast.txt). Scratch copies of the sample 1 deck, with only the converter swapped, were given 400 s each. With the present converter it finished in 78 s, and every operating point completed source stepping. With attempt 1 it did not finish, and with attempt 3 and the mismatch switched off (the nominal sample) it did not finish either. The lvt NMOS alone are enough for the stall, without the wider output stage and without mismatch.

This is the stall of cml2cmos-widened-operating-point.md and cml2cmos-dc-latch.md, which the scratch operating point check above does not cover. qbuf at tt with the eight samples ran normally (582 s of CPU for the eight, quad_err 0.10 to 3.10°, against 4.72° at tt in the last CI run).

The runs/cml2cmos.{tt,slow,fast}.txt records and runs/crossings.md were made again with attempt 3 (`tools/bench.py signoff/donq.toml cml2cmos CORNER` and `crossings/run.py --blocks cml2cmos --jobs 2`) and then put back to the present converter's with the netlist. Their attempt 3 figures:

| Figure | tt | slow | fast | ss_cold | ff_hot | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|---|---|
| Duty at code 0 | 45.68 % | 35.40 % | 47.17 % | no edge | 47.05 % | 35.86 % | 47.23 % |
| Duty at code 32 | 51.19 % | 48.45 % | 50.78 % | 41.80 % | 52.60 % | 47.69 % | 51.29 % |
| Duty at code 63 | 56.39 % | 57.80 % | 54.25 % | 52.42 % | 57.74 % | 56.41 % | 55.19 % |
| Step, code 32 to 33 | 0.167 % | 0.320 % | 0.111 % | 0.454 % | 0.167 % | 0.296 % | 0.125 % |
| Delay, buffer crossing to clk0 | 139.8 ps | 171.0 ps | 109.4 ps | 183.3 ps | 131.8 ps | 167.1 ps | 113.6 ps |
| Power | 1.64 mW | 1.42 mW | 1.92 mW | 1.19 mW | 1.78 mW | 1.42 mW | 1.91 mW |

A scratch run of the qbuf bench at fast with attempt 3 and the deck's gmin stepping allowed (`signoff sim signoff/donq.toml qbuf --corner fast --samples 0` in a scratch clone, stopped after 3 minutes) found the first operating point by true gmin stepping, but the second failed dynamic gmin, true gmin and source stepping in turn and went into the transient operating point. Gmin stepping, which rescued tloop (tloop-keeper-operating-point.md), does not rescue this deck.

## Where this leaves the case

Mended, after the three attempts above. The I-lead check with mismatch at this crossing needed the same converters (iq-check-cold-mismatch.md, its attempt 3), and a sign-off run with attempt 1's converters stalled the qbuf deck at fast in the transient operating point again. A copy of a stalled sample's deck with `.ic` on pa and pb of each converter (pa at vdd, pb at 0) completed source stepping and finished in 45 s, so every deck that holds converters now starts their keeper latches that way. That is the start that does not rest on the trip points, which the case called for.

With those converters (commit db4ddda, schematic):

- The cml2cmos bench at ss_cold has an edge at every code: 5.67, 32.93, 41.64, 46.90 and 51.16 % at codes 0, 16, 32, 48 and 63, with a step of 0.38 % about code 32 (runs/crossings.md).
- The duty bench at ss_cold, which takes the corner's own tank, trims the four phases to 50.25 to 50.52 % at codes 59 to 61 (runs/duty.ss_cold.txt).
- quad_err at slow with the eight samples reads 3.89 degrees (runs/qbuf.slow.txt). Every bench of the sign-off found its operating points in a sign-off run on a scratch clone, with iq_flop's equaliser then at 0.84 um (iq-check-cold-mismatch.md).
