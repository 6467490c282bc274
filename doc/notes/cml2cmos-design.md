# CML to CMOS converter

cml2cmos turns the buffer's differential swing into a rail-to-rail clock and drives one phase load. Six sit in the loop: clk0, clk180 (inputs swapped), clk90, clk270, the divider's converter and its dummy on the Q side. Each has its own 6-bit duty trim, set by the logic's successive-approximation search.

| Port | Function |
|---|---|
| inp, inn | from cml_buf, out is in phase with inp |
| out | phase clock |
| t0 to t5 | duty trim, CMOS levels, t5 is the MSB |
| vdd, vss | supply |

## Design

- Both buffer outputs come in through 30 fF of MIM to the gates ga and gb of two equal CMOS inverters (2.4 um lvt NMOS, 3.1 um PMOS). Each inverter therefore switches about the mean of its buffer output, whatever the buffer's common mode (cml2cmos-threshold-reference.md). About 0.8 of the buffer swing reaches the gates. With standard NMOS the two thresholds added up to within 0.04 V of the supply at ss, 1.71 V and -40 °C, where the converter lost its short pulses and its duty spread widely with mismatch (crossing-cml2cmos.md, iq-check-cold-mismatch.md).
- At DC the inverters rest at their trip points and the keeper makes pa and pb a latch (cml2cmos-dc-latch.md). Every deck that holds a converter starts that latch with `.ic`, pa at vdd and pb at 0.
- The trim amplifier is an inverter (1.8 um lvt NMOS, 2.6 um PMOS) whose input sits at its own trip point through 3.6 kohm of feedback. Its output vtrim biases gb through 6.5 kohm, so gb rests at the trip point of an inverter like xinbn and xinbp.
- The trim bits drive a ladder of 12.5 kohm units whose common node sits at vdd·code/63 (cml2cmos-ladder-dnl.md). A 63 kohm feed resistor carries its current into the amplifier's input through a 2.2 kohm tap. A higher code lowers vtrim, so gb spends longer below the trip point, pb is high for longer and the duty rises. The step is a resistor ratio times vdd/63, which the buffer's slope turns into time, so it moves far less over corners than the first converter's current into pb (cml2cmos-trim-step-corners.md).
- ga takes its bias from the tap, which rises as vtrim falls by about two thirds as much. pa then moves the other way, and the weak keeper between pa and pb carries that into pb. This keeps the pulse centre still over the trim range (cml2cmos-trim-centre.md).
- pb drives a two-stage driver (2.5/5 um, then 7/18 um) into the phase load of about 70 fF.
- The gates settle with a 0.25 ns pole, so a new code settles in about 1 ns. duty_sar waits 16 reference cycles for each bit.

The cell has 14 MOSFETs, 26 resistors and 2 MIM capacitors.

## Results

From runs/cml2cmos.tt.txt, runs/cml2cmos.slow.txt and runs/cml2cmos.fast.txt (schematic, commit db4ddda). The buffer is driven with the oscillator's tank waveform at tt as the duty bench read it (mean 0.626 V, 0.658 V on each node, 0.151 V of second harmonic) at every corner. The converter under test makes clk0, loaded by three clkinv_2, 40 fF of wire, a duty_det and the iq_flop clock pin, and shares the buffer with clk180 and the divider's converter, both at code 32.

| Figure | tt | slow | fast |
|---|---|---|---|
| Duty at code 0 | 45.31 % | 37.22 % | 47.18 % |
| Duty at code 32 | 50.61 % | 48.55 % | 50.73 % |
| Duty at code 63 | 55.61 % | 57.14 % | 54.15 % |
| Step, code 31 to 32 and 32 to 33 | 0.161, 0.161 % | 0.292, 0.290 % | 0.109, 0.110 % |
| Pulse-centre shift, code 0 to 63 | 0.38 ps | 2.69 ps | -0.11 ps |
| Pulse-centre shift, code 16 to 48 | 0.20 ps | 1.05 ps | -0.04 ps |
| Delay, buffer crossing to clk0 at vdd/2, rise and fall | 137.2, 139.0 ps | 172.5, 167.6 ps | 107.4, 109.7 ps |
| Rise and fall, 10 to 90 % | 55.3, 49.8 ps | 69.9, 66.8 ps | 45.3, 40.3 ps |
| Mean of clk0 less its crossing duty (edge_offset_pct) | -0.563 % | -0.539 % | -0.618 % |
| Power, loads charged through it | 1.60 mW | 1.39 mW | 1.87 mW |
| clk180's centre less half a cycle after clk0's (skew180_ps) | -1.78 ps | -1.88 ps | -1.68 ps |

At the ss_cold crossing (ss, 1.71 V, -40 C) the duty bench trims the four phases to 50.25 to 50.52 % at codes 59 to 61 (runs/duty.ss_cold.txt, nominal devices), and the cml2cmos bench there is in runs/crossings.md.

At slow the three stages stretch a duty error, so the step is nearly twice that of tt and the lowest codes fall away. The slow corner's duty at code 32 lies below 50 %, so its trim works in the upper half, where the centre moves about 1 ps over 32 codes. skew180_ps comes from the iq_flop clock pin on clk0 alone, which the top level balances with iq_dummy on the other phases (loads-phase.md).

In the qbuf bench with the eight mismatch samples quad_err reaches 3.14° at tt, 3.89° at slow and 2.42° at fast (runs/qbuf.*.txt). With standard input NMOS it had reached 6.04° at slow, which qbuf-converter-mismatch.md traces to the converters' mismatch; the lvt NMOS have a smaller threshold spread for their area and more overdrive.

At tt the six converters take about 9.6 mW, which with the two buffers' 4.8 mW is inside the 6 mW and 12 mW kept for CML and for converters and drivers.
