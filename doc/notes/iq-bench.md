# Start order bench

benches/iq.sp checks that the oscillator ends with I ahead and that iq_flop reads 1, from five starts, directly or after the sequencer's restart. It prints wrong_order_starts, the starts that fail, and restarts_used. The deck holds qvco with the bias block, both cml_buf, the converters for clk0, clk90 and clk270 at code 32 with their phase loads (doc/notes/loads-phase.md), and iq_flop reading them as in the top level (clk = clk0, d = clk270, dref = clk90), with nominal devices.

## Starts

Every start is a fresh run from the operating point at vctrl 0.85 V. A charge pulse of 20 ps across a tank leaves it ringing from its peak, so pulses on the two tanks a quarter period apart set the order, and a pulse on one tank alone favours neither order. The pulse sizes come from the tank capacitance 1/(ω²L) of the two tank coils at the frequency of the rest start.

| Start | I tank | Q tank |
|---|---|---|
| rest | 20 mV | none |
| i_ahead | 0.5 V | 0.5 V, a quarter period later |
| q_ahead | 0.5 V, a quarter period later | 0.5 V |
| in_phase | 0.5 V | 0.5 V, at the same time |
| one_tank | 1 V | none |
| restart | 20 mV, a quarter period later | 20 mV |

Each run lasts 12 ns. The order is the delay from the rising zero crossing of ip − in to that of qp − qn over the last 2 ns, in degrees of the period, and 90° is I ahead. A start passes when that delay is within 45° of 90° and iq_flop holds 1 through the same 2 ns. Otherwise the bench restarts it, at most twice, and the restart is a fresh run from the restart kick, small and Q ahead. Devices are silent in ngspice, so a restart grows from whatever the deck leaves, and this is the least favourable thing it can leave.

The five starts run in band 15 and then in band 0, ten starts a corner. Band 15 is where the directivity devices were sized to turn a kicked Q-ahead start (qvco-directivity-size.md).

## Quench

The sequencer holds en low for 80 ns before a restart. The bench does not run those 80 ns at a picosecond step. The first q_ahead run of each corner goes on for 8 ns with en low, and the bench prints the tank swing left then and its decay time over the last 2 ns. A start rescued by a restart counts as wrong unless that decay brings the swing under a hundredth of the restart kick by 80 ns. The bias block's own restart after en rises is not simulated.

## Figures

| Figure | Meaning |
|---|---|
| wrong_order_starts | starts that do not end I ahead with iq_flop at 1 after at most two restarts |
| restarts_used | restarts over all ten starts |
| bBAND_START_first_phase_deg, _phase_deg | order after the first run and at the end, 90 is I ahead and 270 Q ahead |
| bBAND_START_drift_deg | change of the order over the last 2 ns |
| bBAND_START_q | iq_flop at the end, 1 or 0 if it held, 0.5 if it moved |
| bBAND_START_restarts | restarts taken |
| bBAND_freq_ghz | frequency of the rest start |
| quench_swing_mv, quench_decay_ns, quench_clears | tank swing after 8 ns of quench, its decay time and whether it clears |

## Results

Schematic, nominal devices, runs/iq.tt.txt, runs/iq.slow.txt and runs/iq.fast.txt.

| Corner | wrong_order_starts | restarts_used | Swing after 8 ns of quench | Decay time | CPU |
|---|---|---|---|---|---|
| tt | 0 | 2 | 2.4 mV | 0.74 ns | 63 s |
| slow | 0 | 2 | 4.5 mV | 0.82 ns | 63 s |
| fast | 0 | 2 | 2.2 mV | 0.71 ns | 70 s |

- Every start but q_ahead ends I ahead with q = 1 at once, in both bands at every corner.
- The 0.5 V Q-ahead kick stays Q ahead after its first run (269.9 to 288.2 degrees) in both bands at every corner, and its first restart ends I ahead with q = 1. The row counts it as met, because the sequencer's restart is part of the design. Kicks of up to 80 mV turn to I ahead without a restart (runs/qvco_quadrature.md).
- At slow in band 15 the order is still moving at the end of the 12 ns runs. The restart reads 96.1 degrees and moved by 5.1 degrees over the last 4 ns, and the in_phase and one_tank starts moved by 2.4 and 0.9 degrees. Longer kicked runs of the core at slow band 15 settle I ahead (runs/qvco_quadrature.md).
- The 1 V kick on the I tank alone ends I ahead in both bands at every corner. The kick that left the core Q ahead in the first loop runs was in band 6 (qvco-strong-kick-q-ahead.md), which the bench does not run.
- tests/faults/directivity.patch, applied to a scratch copy of the project (the netlists, this deck, the limits file and the model), wires the directivity devices for Q ahead. At tt the bench then reads 8 wrong-order starts with 16 restarts, and iq_order fails. Only i_ahead ends I ahead, at 72.3 degrees in band 15 and 90.1 degrees in band 0. That run took 145 s of CPU.

## Numerics

The step is 6 ps at most, and each run starts with a first step of 0.3 fs. With a 0.1 ps first step, runs at slow in band 0 stopped at their first time point with "out of range for cosh" in the varactor model (qvco-varactor-convergence.md). No run now ends with a failure of the varactor model at any corner. The deck has no mismatch, so the result repeats as long as the netlists stay the same. Each run goes from start to end without a stop, because at fast a run resumed after a stop sometimes started from an unconverged point.
