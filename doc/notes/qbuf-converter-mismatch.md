# Quadrature error over budget in the converters

- Seen: over seeds 1 to 8 the first converters read up to 5.8° at tt and 19.2° at slow against the specification's 5°, and 2.3° at fast. They ran far from their design point at the tank's 0.7 V common mode (duty-tank-common-mode.md). With the MIM-coupled cml_buf and cml2cmos and the retuned oscillator the qbuf bench reads up to 4.35° at tt, 5.22° at slow and 3.37° at fast (runs/qbuf.{tt,slow,fast}.txt, schematic). Only one value of 32 at slow is over 5°, from seed 6 at 3.20 GHz with the offset on Q.
- Which stage: the bench prints the same error between the tank voltages and between the buffer outputs. Taking the differences stage by stage over the 32 cases of each corner:

| Corner | Tanks, 0.2 % offset included, one sigma | Buffers, added, one sigma | Converters and loads, added, one sigma (clk0-clk90, clk180-clk270) | Budget: core, CML, converters |
|---|---|---|---|---|
| tt | 0.43° | 0.23° | 2.05°, 1.76° | 1.5°, 1°, 1.5° |
| slow | 0.46° | 0.18° | 2.76°, 2.40° | |
| fast | 0.30° | 0.33° | 1.44°, 1.23° | |

  The core and the buffers hold their budgets. The converters are over theirs at every corner. In seed 6 at slow the tanks read 0.34° and the buffer outputs 0.27°, and the converters add 4.9° on the clk0-clk90 pair.
- Cause: device mismatch in the converters. It is not a shift of the pulse centre with the tank's common mode or swing. Two scratch runs of the qbuf deck at slow without mismatch show it:
  - With the real loads the converters add 0.42 to 0.59° on both pairs alike.
  - With iq_flop replaced by an iq_dummy on clk0, they add -0.09 to +0.04°. The iq_flop data inputs on clk90 and clk270 therefore delay those phases by about 0.5 ps at slow, against the 0.3 ps that loads-phase.md estimates.

  The converter's delay at slow is 181 ps (runs/cml2cmos.slow.txt), and a sigma of about 1.6 ps a converter (0.9 % of its delay) gives the 2.4 to 2.8° seen on a pair. The mean of the clk0-clk90 pair over the eight seeds (+2.2° at slow) is not a systematic offset, since the runs without mismatch show none. Its four cases share one seed's mismatch, so the eight seeds are eight samples, not 32.
- Fix: open. Candidate B below met quad_err in scratch runs (3.35, 4.17 and 2.56 degrees at tt, slow and fast, and with its keeper at the first size 3.30 at tt and 3.80 at slow) and duty_trimmed once the duty bench's first run settled 48 cycles in place of 24. In the netlist it stopped the operating point of several whole-IP decks at fast (cml2cmos-widened-operating-point.md), so the first converter stays, and quad_err stays missed at slow with 5.22 degrees. Attempt D, which removes the converter's latch at DC, did not bring the whole IP's operating point back and made the slow error worse (cml2cmos-dc-latch.md, cml2cmos-ac-keeper.md).
- Note for the stage figures: the tank and buffer figures use zero crossings of differential voltages, the converter figures pulse centres at vdd/2. A stage figure is the difference between the two, so it includes the loads' skew, such as that of the iq_flop inputs on clk90 and clk270.

## Where the delay mismatch comes from

In a scratch copy of the cml2cmos bench at slow and code 32 we put a DC source in series with the gate of each of the converter's 14 MOSFETs and stepped each by 10 mV in turn. The kit's threshold sigma is 3.356 mV (NMOS) or 5.856 mV (PMOS) over the square root of the area in um², and for the NMOS a geometry factor multiplies it (1.75 at 2.4/0.15 um, 4.1 at 0.42/0.15 um). The pulse-centre slope times the device's sigma gives its share:

| Device | Slope, ps/mV | Threshold sigma | Share of the centre sigma |
|---|---|---|---|
| xinbn | 0.111 | 9.8 mV | 1.09 ps |
| xrepn | 0.058 | 12.2 mV | 0.71 ps |
| xinan | 0.036 | 9.8 mV | 0.35 ps |
| xrepp | 0.033 | 9.4 mV | 0.31 ps |
| xinbp | 0.035 | 8.6 mV | 0.30 ps |
| xdrv1n, xdrv1p | 0.026, 0.031 | 9.5, 6.8 mV | 0.24, 0.21 ps |
| xkbn | 0.004 | 55 mV | 0.21 ps |
| all 14, root sum of squares | | | 1.49 ps |

The sum is close to the 1.6 ps taken from the qbuf runs. xinbn dominates because it pulls pb down on the buffer output's slower edge, so its threshold moves that edge directly. The replica acts through the bias of both gates.

## Attempts

All runs are schematic, seeds 1 to 8, scratch copies of cml2cmos.spice in the qbuf, cml2cmos and duty benches.

| Change | qbuf worst at slow | Result |
|---|---|---|
| Width and length doubled on the input inverters and the replica | not recorded | clk0 lost full swing at slow in the qbuf deck |
| Width and length doubled on the first driver and the keeper | not recorded | clk0 lost full swing at slow in the qbuf deck |
| A: input inverters (4.8/6.2 um), replica (3.6/5.2 um) and keeper (0.84/2 um) twice as wide at L = 0.15 um, MIM 60 fF, gate bias resistors 3.8 kohm | 4.15° (seed 4) | centre sigma 1.03 ps by the method above, duty_trimmed met at slow (49.12 to 50.75 %) and fast (49.65 to 50.65 %), but the trim step grew to 0.234 % at tt and 0.163 % at fast |
| B: A with xrf at 3.2 kohm and xrfeed at 68 kohm | 4.17° (seed 4) | quad_err 3.35° at tt and 2.56° at fast, step 0.199 % at tt, 0.335 % at slow and 0.138 % at fast, duty_trimmed met at tt (49.64 to 50.61 %) and fast (49.70 to 50.67 %) and missed at slow (51.52 %, seed 7, clk90) |
| C: B with the gate bias resistors at 2.8 kohm | not run | duty_trimmed missed at slow (48.97 %, seed 7, clk270) |
| B with the replica PMOS at 5.8 um, to bring code 32 back to 50 % | not run | code 32 moved only from 52.5 to 52.1 % at tt, dropped |
| D: B with the first keeper, and the keeper half that drives pa AC-coupled from pb and self-biased from pa | 6.61° (seed 7), seed 5 did not run | the whole IP's operating point at fast still stalled, dropped (below) |

Widening at the same length keeps the edges fast, unlike the first two attempts. At L = 0.15 um the NMOS geometry factor also falls with width, so doubling the width cuts the NMOS sigma from 9.8 to 6.1 mV. The first driver is left alone because it loads pb. In B the converters add 2.22° and 1.82° one sigma at slow on the two pairs, against 2.76° and 2.40° now. B loads each buffer output more: the cml_buf bench reads 0.63 V peak to peak at slow (0.73 V now), 0.72 V at tt (0.81 V) and 0.81 V at fast (0.88 V). A converter takes 1.84 mW at tt (1.53 mW now), which puts the six at 11.0 mW against the 12 mW kept for converters and drivers.

B differs from the present cell in these devices only:

| Device | Present | B |
|---|---|---|
| xca, xcb | 3.9 x 3.9 um (30 fF) | 5.5 x 5.5 um (60 fF) |
| xrba, xrbb | l = 5.6 um (6.5 kohm) | l = 2.8 um (3.8 kohm) |
| xrepn, xrepp | 1.8 um, 2.6 um (PMOS nf = 2) | 3.6 um (nf = 2), 5.2 um (nf = 4) |
| xrf | l = 2.6 um (3.6 kohm) | l = 2.2 um (3.2 kohm) |
| xrfeed | l = 62 um (63 kohm) | l = 67 um (68 kohm) |
| xinan, xinbn | 2.4 um | 4.8 um (nf = 2) |
| xinap, xinbp | 3.1 um (nf = 2) | 6.2 um (nf = 4) |
| xkan, xkbn | 0.42 um | 0.84 um |
| xkap, xkbp | 1 um | 2 um |

Every MOSFET length is 0.15 um, and the junction areas follow the finger count as in the present cell. The cml2cmos bench reads for B:

| Figure | tt | slow | fast |
|---|---|---|---|
| Duty at code 0, 32 and 63 | 45.87, 52.48, 58.69 % | 38.59, 51.48, 61.56 % | 47.84, 52.37, 56.71 % |
| Step, code 31 to 32 and 32 to 33 | 0.199, 0.200 % | 0.335, 0.333 % | 0.139, 0.137 % |
| Pulse-centre shift, code 0 to 63 and 16 to 48 | 0.09, 0.06 ps | 1.21, 0.42 ps | -0.12, -0.04 ps |
| Delay, rise and fall | 138.3, 145.9 ps | 171.2, 175.3 ps | 108.7, 116.0 ps |
| Power | 1.84 mW | 1.65 mW | 2.11 mW |

## The duty bench's first run

The duty bench decides the trim MSB on the duty read after its first 24 cycles from the operating point. At slow the Q phases have not settled by then. Comparing the first reading with the final one of phases that end at code 30 to 34, after allowing for the step, clk90 reads about 1.5 % low and clk270 about 1.5 % high with B. The present converter shows 0.8 to 0.9 % on clk270 (runs/duty.slow.txt). Where clk90 sits near 50 %, the MSB decision is then wrong and the phase ends 1.5 % high. A scratch copy of the duty bench with 48 cycles in place of 24 meets duty_trimmed at slow with B, 49.37 to 50.37 % over the 32 phases, at 46.5 s of CPU a seed. The duty bench now starts with 48 cycles (benches/duty.sp).

Balancing the iq_flop data inputs was not tried. The converter side can only change cml2cmos and iq_dummy, and iq_dummy sits on clk90, clk180 and clk270 alike. An inverter added to it would load clk90 and clk270 a second time, and a lighter dummy would break the iq_dummy_charge row (0.95 to 1.05 of the flop's clock-pin charge). A matching input inverter on clk0 and clk180 in the top level and in every phase load set would remove the 0.5 ps.

## Attempt D: no latch at DC

The widened decks fail because every converter is a latch at the operating point (cml2cmos-dc-latch.md). In D the keeper half xkbp, xkbn takes its gate kb through 20 fF of MIM from pb and is biased from pa through 51 kohm. At DC that half is an inverter with its input on its output, so the pair cannot latch, and at 3.2 GHz kb follows pb. Every other device is as in B with the first keeper. The runs were scratch runs at the corner named, schematic, on build/work/quadslow copies of the cell:

| Run | Result |
|---|---|
| iq deck, operating point only, fast, bands 0 and 15 | converged directly in 234 iterations, every converter at its single mid-level point (clk0 1.40 V) |
| whole IP (whole_ip of the model bench, code 32), operating point only, fast, bands 0 and 15 | source stepping failed, the transient operating point did not finish within 300 s |
| qbuf, slow, seeds 1 to 8 (ngspice elapsed 358 s over the eight) | worst per seed 3.57, 1.19, 1.21, 2.17, none, 2.22, 6.61 and 1.82°; seed 5 failed source stepping and its transient operating point overflowed the varactor model |
| cml2cmos bench, tt, slow, fast (85 to 92 s each) | table below |

| Figure | tt | slow | fast |
|---|---|---|---|
| Duty at code 0, 32 and 63 | 45.12, 50.65, 55.88 % | 38.79, 49.31, 57.87 % | 46.89, 50.71, 54.39 % |
| Step, code 31 to 32 and 32 to 33 | 0.170, 0.173 % | 0.287, 0.286 % | 0.120, 0.119 % |
| Pulse-centre shift, code 0 to 63 and 16 to 48 | 1.22, 0.63 ps | 3.86, 1.75 ps | 0.31, 0.16 ps |
| Delay, rise and fall | 133.4, 135.3 ps | 164.6, 162.1 ps | 105.3, 107.5 ps |
| Power | 1.74 mW | 1.55 mW | 2.01 mW |

The trim step and the code 32 duty came out better than B's, but seed 7 at slow put all four of its cases over 5° (5.56 to 6.61°, clk0 to clk90), and neither the whole IP's operating point at fast nor one qbuf seed at slow was solved. The duty, model and loop benches were not run with D. quad_err stays missed at slow with the present converter's 5.22°.


## Later

The converters' input and replica NMOS became lvt, same sizes, with each converter's keeper latch started by `.ic` in every deck (iq-check-cold-mismatch.md). quad_err then reads 3.14, 3.89 and 2.42 degrees at tt, slow and fast with the eight samples (runs/qbuf.*.txt, commit db4ddda), and the row holds at every corner.
