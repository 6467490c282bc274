# Duty bench

The duty bench trims the four phases by duty_sar's own decision sequence on the transistor comparators and prints each phase's duty at mid-scale (duty_raw_pct) and after the trim (duty_trim_pct). It is a command bench, benches/duty.py, which runs two ngspice decks in the run folder: a short oscillator run that reads the tank waveform, and benches/duty.sp, which holds the buffers, converters and phase loads and runs the trim.

## Circuit

- Both cml_buf are fed by the bias block (ibias_cmli, ibias_cmlq). The oscillator and pump outputs of the bias block go into stand-ins for their loads.
- Each tank node is a source behind 200 ohm. Its waveform is the oscillator's own at this corner: the mean of the two nodes, the fundamental of half their difference, and the second harmonic that both nodes share, with its phase to the fundamental. Q lags I by 90 degrees, so its second harmonic is in anti-phase.
- The four cml2cmos converters drive the phase loads of doc/notes/loads-phase.md: three clkinv_2 inputs, 40 fF of wire, duty_det and its strongarm, iq_flop (clock pin on clk0, d on clk270, dref on clk90) and iq_dummy on the other three phases. The divider's converter drives div4_tspc through 10 fF, and the dummy converter 18 fF, as in the top level.
- duty_clk comes through a clkinv_2. Each comparator output drives an inv_1 in place of the logic's flop.

The second harmonic matters. With the first buffer, whose gates took the tank directly, a plain sinusoid at the same mean and swing gave a duty about 3 % higher at code 32 (scratch run at tt, seed 1). The present buffer couples the tank in through MIM, and its bench reads under 0.06 % of duty change for 0 to 0.34 V of second harmonic (runs/cml_buf.tt.txt).

## Tank waveform

benches/duty.py runs the oscillator as the vco bench does, with vctrl at 0.85 V, from a 50 fC kick into ip and a 0.3 fs first step (duty-bench-ngspice-traps.md). It starts in band 8, reads the frequency, switches to band 4 and reads it again, and then switches to the band that the two readings put nearest 3.2 GHz, taking the tank capacitance as linear in the code. After 2.5 ns in that band, the last two cycles are read. This is one transient of 11.5 ns with stop, alter and resume, about 4 s of a seed run.

| Corner | Band | Mean (V) | Fundamental, each node (V) | Second harmonic (V) |
|---|---|---|---|---|
| tt | 5 or 6 | 0.677 to 0.687 | 0.622 to 0.643 | 0.107 to 0.122 |
| slow | 2 | 0.689 to 0.696 | 0.526 to 0.547 | 0.041 to 0.049 |
| fast | 10 | 0.690 to 0.703 | 0.732 to 0.752 | 0.231 to 0.248 |

The range is over the eight seeds (runs/duty.{tt,slow,fast}.txt).

## Decisions

A decision after the detector's 12 ns pole has settled would need about 60 ns of simulation a bit. We start each decision from a settled state instead:

1. The first run starts at code 32 from the operating point and lasts 48 cycles, which lets the buffers' and converters' coupling settle. With 24 the Q phases at slow still read up to 1.5 % of duty off and could set the first trim bit wrong (qbuf-converter-mismatch.md). The tank sources start where the second harmonic crosses zero, so the MIM-coupled buffer gates take no common-mode step (cml_buf-coupling-start.md).
2. Each phase's duty is read at the vdd/2 crossings over the last four cycles, with the mean of the phase over the same cycles. The mean is what the RC average settles to. Their difference is printed as edge_offset_pct.
3. The node voltages are written out and the decision run starts from them, with avg and n1 moved to that mean (their ripple is kept) and the midpoint nodes at the divider's own output, which they hold from the operating point until the comparator is first clocked.
4. duty_clk rises one cycle in and stays high for six cycles (1.9 ns). The latched output is read just after it falls. A bit is kept when the comparator reads the duty below 50 %.
5. The same run goes on with the next trial code for ten cycles, and its last four give the duty and mean for the next decision. The converter's trim needs about six cycles to come within 0.05 % (cml2cmos-trim-settling.md). After bit 0 the run goes on with the result, which gives duty_trim_pct.

Every run lasts a whole number of cycles, so that the tank sources of a new run start where the last run left them. Six decisions and seven duty readings take about 41 ns of simulation at 5 ps steps.

We checked the shortcut once at tt, seed 1, with the first buffer and converter, codes fixed at 41, 46, 41 and 42 and a 0.87 V sinusoidal tank. avg minus mid at the decision came within 0.5 mV (0.03 % of duty) of its value after a 68 ns natural settle in every phase. One phase sat within 0.5 mV of its comparator's threshold and decided the other way. A 5 ps step reads the crossing duty 0.04 % low against a 1 ps step at code 32.

## Results

All figures are from the schematic, eight seeds a corner, on the final cml_buf, cml2cmos, duty_det and strongarm and the retuned oscillator.

| Corner | duty_raw_pct | duty_trim_pct | Mean of duty_trim_pct | Final codes | edge_offset_pct | CPU a seed |
|---|---|---|---|---|---|---|
| tt | 47.48 to 52.24 | 49.64 to 50.64 | 49.97 | 20 to 45 | -0.59 to -0.52 | 46.0 s |
| slow | 40.88 to 51.54 | 49.35 to 50.47 | 49.80 | 28 to 53 | -0.53 to -0.45 | 42.6 s |
| fast | 48.59 to 51.48 | 49.71 to 50.62 | 50.03 | 20 to 43 | -0.62 to -0.53 | 51.7 s |

duty_trimmed (49 to 51 %) is met at every corner with every phase inside 49.3 to 50.7 %. No comparator was left unresolved when its clock fell. CPU is the user time of the whole signoff run over eight, with two runs at once on a shared machine.

The first design's results are in duty-tank-common-mode.md. It missed the row at every corner, with 88 of 96 trimmed phases outside.
