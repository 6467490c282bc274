# Cold start in the fitted model

The cold start runs the RTL of rtl/ inside the fitted behavioural loop in ngspice. donq_ctrl is Verilated with a thin wrapper (model/cosim/donq_cosim.sv) and loaded by XSPICE's d_cosim, so the search, the vctrl check, lock detection and the duty SAR are the logic's own, cycle for cycle. donq/coldstart.py writes an include for each reference, runs model/coldstart.sp, and measures lock_time_us from the waveforms. The model bench calls it as `donq.coldstart.lock_times(header, netlist, folder, plant)` once its fit is done, with the plant it has just measured at the corner, and prints lock_time_us and lock_bit_early among its own figures. It also writes that plant to coldstart/plant.json in its run folder, so that `python -m donq.coldstart PLANT.json` can run the cold start of that corner alone as a command bench of its own.

## Deck

| Part | In the deck | Values from |
|---|---|---|
| Reference | pulse source, 200 ps edges, 50 ohm | fref |
| Oscillator and divider | qvco.va with phases_on = 0, div as fb_clk, stopped while vco_en or div_rstb is low | plant: band table, divider delay |
| Detector and pump | pfd_beh and cp_beh, cpsel from the logic | plant: code currents, boost and tau |
| Filter | lpf from the corner's netlist (kit res_high_po and cap_mim_m3_1) | corner |
| Other load on vctrl | one capacitor | plant: vctrl_load |
| Hold | 1 kohm switch to the hold voltage | operating point of the corner's vctrl_ref |
| Monitor comparators | vctrl against the vlo and vhi taps, latched on mon_clk | operating point of the corner's vctrl_ref |
| Duty comparators | each converter's duty line against its trim code, latched on duty_clk | plant: duty line per phase |
| iq_q | constant | iq_flop's rule applied to the model's phases |
| Logic | d_cosim with build/cosim/donq_cosim.so | rtl/ |

The register bus is idle, so the logic runs on its reset values, in which CTRL starts a calibration and PUMP holds PUMP_DEFAULT. The reference runs from 2 ns, rst_n is released at 5 ns, and every time is counted from the release.

A short setup run at each corner comes first. It takes the operating point of vctrl_ref with hold asserted and lpf on vctrl, which gives the hold voltage and both monitor taps. It also runs the oscillator model for 3 ns with its phases switched on and reads iq_q as iq_flop does, clk270 against clk90 at each rising edge of clk0. Every sample must agree.

## Logic in ngspice

model/cosim/build.py Verilates the wrapper and rtl/*.sv, compiles them with the d_cosim shim that ships with ngspice, and writes build/cosim/donq_cosim.so. The build target is `make cosim`. The wrapper packs the pins into one input vector of 10 bits and two output vectors of 18 and 24 bits (cold-cosim-ports.md).

Every XSPICE delay is set:

- d_cosim delay 0.4 ns, standing for the clock-to-output time of the logic's flops.
- adc bridges into the logic and into the comparators, 1 ps, at vdd/2 (0 V for the comparators' differences).
- dac bridges out of the logic, 100 ps edges between 0 and vdd.
- comparator latches (d_dff), 200 ps from their clock.

adc_bridge moves an edge by up to one time step. Only the logic sees bridged edges, and it only counts fb_clk and clocks on the reference, so this does not reach the phase figures. The detector takes refp and fbp as analog nodes.

## Lock time

The run stops 64 reference cycles after cal_done or cal_fail rises, or at 45 us from release. We then measure:

- The phase criterion of benches/lock_post.py at every reference edge: the nearest fb edge within 25 ps, and vctrl, sampled 100 ps ahead of the edge, moved 2 mV or less since the cycle before. A reference edge with no fb edge within half a period is out of lock.
- The start of the last stretch of in-lock cycles, which must reach the end of the run and hold 32 cycles or more.
- The time from which lock and cal_done are both high to the end of the run.

lock_time_us is the later of the two. lock_bit_early is 1 when lock rose at any time before that stretch began, including a lock that was later lost. A run without cal_done, with lock low at the end, or with the phase criterion holding for fewer than 32 cycles raises ColdStartError instead of printing a figure.

The trim codes at the end of each run are compared with duty_sar's result for the duty lines. A mismatch fails the run, since it means the trim bits reach the comparators out of order.

The third reference sits on a band boundary: 32 x fref halfway between two adjacent measured bands at 0.85 V, where the search's choice passes from one band to the other and the lock point lies about half a band from 0.85 V. Of the pairs inside 95.3 to 100 MHz we take the one nearest 97.65 MHz.

## Hold and monitor on behavioural parts

We started with vctrl_ref on transistors in the long run. It took 50 of the 112 s that a run needed at tt, so it now runs only in the setup run. With the transistor vctrl_ref, vctrl reached 0.8499 V 0.5 us after a cold start from an empty filter, well inside the 1.68 us start-up step, and at tt the three lock times came out the same, with the start of the phase criterion 65 ns or less apart. What the switch leaves out:

- the hold amplifier's slew from an empty filter, which ends long before the search begins,
- the charge that the hold switch injects at loop closing,
- the StrongARM's offset (sigma near 2 mV, against 77 mV or more between the lock points and the taps in these runs) and its kickback, which is two evaluations per check.

The taps and the hold voltage come from a resistor ladder, so they scale with vdd. The window that the logic accepts at slow and fast is therefore the ladder's at that supply, not 0.55 to 1.15 V exactly.

## Plant

| Key | Meaning |
|---|---|
| vdd | supply (V) |
| bands | {band: [(vctrl, Hz), ...]}, true frequencies, two bands or more, at most 11 vctrl points in all |
| pump_current | cp_beh's current for cpsel codes 0 to 3 (A) |
| pump_boost, pump_tau | cp_beh's boost and tau, which set the charge gain near zero (0 and 60 ps when left out) |
| vctrl_load | capacitance on vctrl besides lpf (F) |
| div_delay | I tank to fb_clk (s) |
| duty | {at_zero, step} in %, one line for every phase or a list of four |
| source | text naming the run the values come from |

The filter itself is the corner's lpf, so its R, C1 and C2 are not taken from the plant. The search starts at band 8 and counts bands that the model bench does not measure. A band the plant leaves out is the nearest measured band scaled by the mean ratio between adjacent measured bands, at every grid point. Such a band may be counted under hold, where only the sign and size of its count error matter, but a run whose loop closes on it fails, because its lock point would be an estimate. The plant must therefore hold every band that the search can end on, the neighbours of the bands that reach the reference range included.

## Results

From the model bench's final runs, runs/model.{tt,slow,fast}.txt (model, with the logic of rtl/ and PUMP_DEFAULT at code 0 in every band):

| Corner | fref (MHz) | Band | vctrl at lock (V) | Phase criterion from (us) | Lock with cal_done (us) | lock_time_us | lock_bit_early | Trims |
|---|---|---|---|---|---|---|---|---|
| tt | 95.3 | 10 | 0.941 | 18.329 | 22.778 | 22.778 | 0 | 32 |
| tt | 100.0 | 5 | 0.624 | 17.767 | 21.707 | 21.707 | 0 | 32 |
| tt | 97.7704 (bands 7 and 8) | 7 | 0.649 | 18.254 | 22.203 | 22.203 | 0 | 32 |
| slow | 95.3 | 6 | 0.925 | 18.622 | 22.778 | 22.778 | 0 | 44 |
| slow | 100.0 | 2 | 0.808 | 16.697 | 21.707 | 21.707 | 0 | 44 |
| slow | 98.1112 (bands 3 and 4) | 3 | 0.652 | 19.332 | 22.125 | 22.125 | 0 | 44 |
| fast | 95.3 | 15 | 0.865 | 15.065 | 19.914 | 19.914 | 0 | 30 |
| fast | 100.0 | 10 | 0.897 | 17.507 | 21.707 | 21.707 | 0 | 30 |
| fast | 97.4176 (bands 12 and 13) | 13 | 1.018 | 17.591 | 22.283 | 22.283 | 0 | 30 |

No calibration needed a band step or a restart, and every run held the phase criterion for 338 cycles or more at its end. The lock bit comes 2.8 to 5.0 us after the phase criterion, because lock_detect counts a whole 256-cycle window after the 256 cycles of acquisition. The lock time is therefore set by the logic's own count, 13 ns short of the 2172 cycles that doc/logic.rst counts from release. It is 21.707 us at 100 MHz at every corner and 22.778 us at 95.3 MHz at tt and slow. At fast the 95.3 MHz start ends its search on band 15, the last band, and locks 2.9 us sooner. vctrl_ref holds 0.8501 V at tt with its taps at 0.5501 and 1.1499 V, 0.8073 V (0.5227 and 1.0922 V) at slow and 0.8929 V (0.5775 and 1.2075 V) at fast.

A run takes 48 to 60 s of CPU and a corner 2.8 to 2.9 minutes, setup included.

The cold start's own records (runs/coldstart.{tt,slow,fast}.txt with their plant files) were run before 04:10 on plants that an earlier model bench had fitted to an oscillator since redesigned. They are superseded by the model bench's records and have been removed.

## Limits

- qvco.va has no enable. vco_en only stops fb_clk, so a quench does not restart the model's phase, and the model's order is fixed by its equations, so iq_q reads 1 in every run. The restart path is covered by the logic bench, not here.
- A band that the plant leaves out is an estimate, used under hold only (above).
- The band-boundary reference is placed at the nominal 0.85 V hold, while vctrl_ref holds 0.807 V at slow and 0.893 V at fast, so at those corners it lies near a boundary rather than on it.
- The run takes at most 100 ps steps (cold-step-size.md).
