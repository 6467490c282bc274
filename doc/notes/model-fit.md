# Fitted model and the model bench

benches/model.py is one command bench that serves two rows of signoff/donq.toml, model and loop. At each corner it simulates the blocks through $SIGNOFF_HEADER and $SIGNOFF_NETLIST in decks of its own, fits the behavioural model from them and runs it. Nothing is shared between the two benches or kept between runs, so each measures only what its own figures use. The fitting code is donq/fit.py, with its tests in tests/test_fit.py.

## What is measured

| Part | Deck | Result |
|---|---|---|
| Oscillator bands | qvco with bias and both cml_buf, 26 fF on each buffer output, started by a 2.5 fC kick into ip, one transient a band with a vctrl staircase (0.4, 0.55 to 1.15 V in 0.1 V steps, 1.3 V), 12 ns first dwell and 8 ns after, read over the last 3 ns of each dwell, 6 ps steps | frequency, settling remainder, vctrl load of each segment |
| Detector and pump | refbuf on both inputs from 50 ohm and a 1 pF pad, pfd, cp and bias, vctrl held by a source, one reference cycle at each error of 0, ±10, ±20 and ±100 ps, 2 ps steps | charge against error at the pins, slope near zero, static offset, reference path delay |
| Pump codes | bias and cp with up or dn held on | up and down current of codes 0 to 3 |
| Filter and vctrl load | lpf alone, the whole IP at its operating point, qvco alone and cp alone, AC at 1 kHz and 100 MHz | R, C1, drawn C2, the load of the pump, hold switch, monitor inputs and wire |
| Divider and converters (model bench) | qvco, buffers, clk0 and clk180 converters with their phase loads, the divider converter, div4_tspc, div8_static and the pfd input, trim stepped 0 to 63 in eight codes | delay from the I tank to fb_clk, duty against trim code |

The band frequencies go into the model as true frequencies. The trapezoidal rule runs a tank slow by (ωh)²/12, and the staircase takes its effective step from its own time points (the square root of Σh³/Σh), so the fit divides that slowdown out. A transistor run at the same maximum step is slow by the same share, so its preset is taken from the band as simulated, not from the fit.

The varactors' vctrl load is the charge the vctrl source delivers at each step of the staircase over the step, counted between rising tank crossings so that the tank-rate current cancels. C2 at a lock point is the drawn C2 plus the other load from the AC decks plus the varactors' load of that segment. On the final netlists the varactors add 0.6 to 1.0 pF and the other load 0.26 to 0.38 pF, so C2 comes to 1.43 to 1.84 pF over the acceptable lock points of the three corners, not the 0.9 pF of the plan. netlists/lpf.spice draws 0.66 pF at tt on the assumption of 0.25 pF of wells and drains. The bandwidth and peaking printed here use the measured C2.

## Charge slope and the behavioural pump

The charge slope near zero is the least-squares slope over the errors within 25 ps. Bandwidth and peaking use it, scaled from the measured code to the band's code by the measured code currents. For code 0 it comes out at 1.29 times the nominal 150 uA at slow, 1.52 at tt and 1.74 at fast. The pfd bench found 1.47 at tt.

Far from zero the transistor detector and pump give less, 1.00 to 1.38 times the nominal current over ±100 ps from slow to fast. A behavioural pump with one current matches the near-zero slope and then answers a 100 ps step too fast. cp_beh therefore starts each up or dn pulse at (1 + boost) times its code current and lets the extra share decay with tau = 60 ps. The charge is linear in the current and in current times boost, so two behavioural charge runs at a unit current (boost 0 and 1) fix both from the transistor slopes near zero and at ±100 ps. With the plain pump the phase step disagreed by 17 % of the step at tt on the first loop's oscillator, and with the fitted boost by 3 %.

## Figures of the model bench

Every band whose frequency inside 0.55 to 1.15 V meets 3.0496 to 3.20 GHz is found by probing bands at the window's two ends, and then measured in full. Within each band, the acceptable lock points are the parts of its table segments inside both ranges. The least and greatest segment slope over them are that band's Kvco extremes. Each extreme gives one bw_mhz and one peaking_db from donq/loop.py, with the band's pump code from PUMP_DEFAULT in rtl/regs.sv, the charge slope near zero for that code, the measured R and C1, C2 at that point and N = 32. A comment line before each pair names the band, the Kvco, the vctrl span and the C2. A band with one acceptable segment prints one pair.

After the card the bench runs the cold start (donq.coldstart.lock_times, cold-start.md) with the plant it has just fitted: the measured bands, cp_beh's four code currents with boost and tau, the vctrl load besides lpf, the divider delay and the duty line. It writes that plant to coldstart/plant.json in its run folder and prints lock_time_us and lock_bit_early for 95.3 MHz, 100 MHz and one band boundary. A start that ends without lock prints nothing and fails the bench.

At tt it then calls the noise budget (donq.noise.estimate) at the lock point of a 100 MHz reference, the band whose lock point lies nearest 0.85 V, and prints jitter_ps.

The fitted model card of the corner is printed as comment lines: the table of every measured band on the grid 0, 0.4, 0.55 to 1.15 in 0.1 V steps, 1.3 V and vdd, the two ends continued along the end segments, and div_delay. So are the fitted cp_beh currents of all four codes with boost and tau, the divider delay and clk0's duty at eight trim codes.

## Limits

- Bands outside the acceptable set keep the planned table on the printed card.
- The staircase reads each point 8 ns after its step. On the final netlists the extrapolated remainder is up to 1.4 MHz at tt and 3.2 MHz at slow (band 4), about the same at every step of a band, so the local Kvco moves far less than that.
- The converter duty against trim comes from the deck above, whose buffers are driven by the oscillator. At slow the duty is far from a line over the low codes (model-converter-duty.md).

## Results

From runs/model.{tt,slow,fast}.txt, on the final netlists with PUMP_DEFAULT at code 0 in every band (model, jitter from the schematic):

| Corner | Bands | Local Kvco (MHz/V) | C2 (pF) | bw_mhz | peaking_db | lock_time_us | jitter_ps | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| tt | 5 to 10 | 65.0 to 96.9 | 1.47 to 1.76 | 2.055 to 3.124 | 0.752 to 0.939 | 21.707 to 22.778 | 0.323 | 407.9 |
| slow | 2 to 6 | 85.0 to 111.5 | 1.43 to 1.67 | 2.783 to 3.570 | 0.550 to 0.685 | 21.707 to 22.778 | | 314.4 |
| fast | 10 to 15 | 60.5 to 93.5 | 1.60 to 1.84 | 1.850 to 2.877 | 0.986 to 1.342 | 19.914 to 22.283 | | 356.6 |

lock_bit_early is 0 in all nine cold starts. Of the CPU time, the cold start takes 166 to 173 s a corner and the noise budget 79 s at tt, so the bench's own measurements come to about 2.6 minutes a corner.

## Planted fault

tests/faults/pump_mirror.patch keeps 5 of the up source's 20 fingers and 3 of the down sink's 10. On a scratch copy of the project with the patch applied to netlists/cp.spice, the model bench at fast measured a charge slope of 75.6 uA near zero for code 0 (0.50 of nominal, against 260.9 uA without the patch) with a 23.6 ps static offset, and printed bw_mhz from 0.628 to 0.880 MHz, so loop_bw failed at all 12 lock points. loop_peaking failed at all 12 as well (2.27 to 3.03 dB). The cold starts still met lock_time (19.9 to 22.3 us), but at 100 MHz and at the band boundary the lock bit rose before the phase criterion held (lock_bit_early 1). The faulty run took 358.9 s of CPU, about the same as the clean one.
