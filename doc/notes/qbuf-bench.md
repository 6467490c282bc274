# Quadrature bench

benches/qbuf.sp measures the untrimmed quadrature error at the CMOS outputs, with a 0.2 % capacitance offset between the tanks, at the bands that hold 3.0496 and 3.20 GHz. benches/qbuf_post.py reads the deck's records and prints the figures. signoff runs the deck once for each of seeds 1 to 8 at each corner.

The deck holds the top level's clock path as netlists/donq.spice has it:

- qvco with the bias block, and vctrl from a source;
- both cml_buf;
- the six cml2cmos at code 32: clk0, clk180, clk90, clk270, the divider's converter driving 10 fF and div4_tspc, and the Q-side dummy driving 18 fF;
- the phase loads of loads-phase.md: three clkinv_2, 40 fF and a duty_det on every phase, the iq_flop on clk0 (d = clk270, dref = clk90) and an iq_dummy on clk90, clk180 and clk270.

## A run

Every simulation starts afresh from the operating point with 20 mV across the I tank, and grows I ahead. The duty detector averages start at the level read on band 0, because their 12 ns pole would otherwise move the edges for the whole run.

1. Band 0 and band 15 run at vctrl 0.85 V, and each frequency is read over the two periods before 4.5 ns.
2. For each target the bench looks for a band that reaches it with vctrl between 0.6 and 1.1 V, reckoned at 80 MHz/V from its frequency at 0.85 V. The next band to try is interpolated in 1/f² between the nearest bands already run on either side. If two neighbouring bands bracket the target and neither reaches it, the nearer is taken. A target takes at most four runs.
3. vctrl is set at 80 MHz/V from that frequency. Where that step is over 0.25 V, a run at the new vctrl gives the slope for a second step.
4. The case run starts afresh at that vctrl with the offset across the Q tank, moves it across the I tank at 7 ns and ends at 10.5 ns. Each case is read over the last four pulses before the move and before the end.

The offset is 0.2 % of 1/(ω²L), with L the two tank coils read from the netlist and ω the target: 0.545 fF at 3.0496 GHz and 0.495 fF at 3.20 GHz. It goes across the tank. At band 8 and tt (nominal devices, scratch run) 0.5 fF across the Q tank moved the error by 0.21°, and 1 fF from each Q node to ground, the same differential capacitance, by 0.13°, because the latter also loads the second-harmonic common mode.

## Figures

Every case prints quad_err_deg, which is judged, and its settled state. The cases come in the order low target with the offset on Q, on I, then high target on Q, on I.

| Figure | Meaning |
|---|---|
| quad_err_deg | magnitude of the worse of the two pair errors at the CMOS outputs (Q ahead reads 180) |
| TARGET_SIDE_skew_0_90_deg, _skew_180_270_deg | signed error of each pair: pulse centre of clk90 less that of clk0, modulo 360, less 90° |
| TARGET_SIDE_tank_deg, _buffer_deg | the same error between the I and Q tank voltages and between the buffer outputs |
| TARGET_SIDE_drift_deg | the larger change of a pair error from the four pulses before |
| TARGET_SIDE_freq_ghz, _vctrl_v | tank frequency and vctrl over the read |
| TARGET_band, _band_moves, _tank_ff, _offset_ff | band found, band runs beyond the first, tank capacitance and offset |
| TARGET_vctrl_probe | 1 where a second run gave the slope for vctrl |

TARGET is low or high and SIDE is q or i. The row has only a maximum, so the judged figure is the magnitude and the signs stand beside it. A negative error would otherwise pass any maximum.

## Results

Schematic, seeds 1 to 8, runs/qbuf.tt.txt, runs/qbuf.slow.txt and runs/qbuf.fast.txt, on the MIM-coupled cml_buf and cml2cmos and the retuned oscillator. Each corner has 32 values.

| Corner | Worst quad_err_deg | Over 5° | Over 3° | Bands (3.0496, 3.20 GHz) | Case frequencies (GHz) | Largest drift | CPU a seed |
|---|---|---|---|---|---|---|---|
| tt | 4.35 | 0 | 7 | 10, 6 | 3.045 to 3.046, 3.194 to 3.196 | 0.08° | 29.6 s |
| slow | 5.22 | 1 | 21 | 6, 2 | 3.056 to 3.063, 3.197 to 3.201 | 1.16° | 32.7 s |
| fast | 3.37 | 0 | 3 | 15, 10 | 3.046 to 3.047, 3.197 to 3.198 | 0.05° | 37.1 s |

quad_err is met at tt and fast and missed at slow by one case of 32 (seed 6, 3.20 GHz, offset on Q). The stretch row (3°) is missed at every corner. The converters' mismatch causes the excess (qbuf-converter-mismatch.md). At slow the low-target case is still not fully settled, with drift figures up to 1.2° over four cycles, and it lands 7 to 13 MHz above 3.0496 GHz.

The first converters gave 5.82°, 19.16° and 2.27° at tt, slow and fast on an earlier oscillator (the first records of these files).

## Numerics

- The maximum step is 5 ps, 62 steps a cycle at 3.2 GHz. At 8 ps the errors read within 0.02° of finer steps, but the varactor model's Newton iteration ran out of range ("out of range for cosh") in six of eight fast seeds, and at 6 ps still in one. The trapezoidal rule runs the tank 0.08 % slow at 5 ps, so the bench aims that much below each target and the printed frequencies have it taken out.
- Every run starts with a 0.3 fs step. On the retuned core a 0.1 ps first step threw a varactor's model out of range ("out of range for cosh") in seven of eight slow seeds. At slow, seed 1, first steps of 0.3 fs and 1 ps gave the same errors within 0.001°. A start from a 50 fC kick into ip, as in the vco bench, failed at the first time point in this deck ("Timestep too small" on the offset capacitor's branch), so the deck keeps its .ic.
- The case run has no stop. At fast, ngspice reports "Too many iterations without convergence" whenever a run stops, and two seeds failed in the varactor model right after resuming from such a stop. The search runs stop and are never resumed.
- ngspice's `stop when time = T` does not stop when a time point falls exactly on T, which happens on a grid of the maximum step. The deck uses `time gt T` and deletes each stop once met.
- A start still runs 2 to 5 MHz fast at 4.5 ns. At 3 ns it ran up to 20 MHz fast in some bands and not in others, and picked band 4 for 3.20 GHz at tt, which needed vctrl above 1.15 V.

## Limits

- Where a target lies in the overlap of two bands, only the band found is run, and the error can differ between bands.
- The case frequencies land up to 6 MHz below a target at tt and fast, and up to 13 MHz above the low target at slow, because the local Kvco differs from the 80 MHz/V that vctrl is set by.
- The Q case is read 7 ns after the start. At slow the bias block and the varactor taps are still recovering then, and the converters follow them.
- The restart and the duty trim are not part of this bench.
