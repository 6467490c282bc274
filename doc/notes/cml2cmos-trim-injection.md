# Trim current had no good node at first

- Seen (scratch runs at tt): binary resistors from the trim bits straight into a node needed about 1.6 Mohm for the LSB to give 0.2 % of duty a step. Fed into the self-biased amplifier's bias node instead, a shorter ladder collapsed the output at code 0.
- Cause: the step wants about 1 uA, and a direct ladder gives vdd over the LSB resistor. The bias node also sets both tail currents, so current there moved the common mode rather than the threshold.
- Fix: the six resistors (100 kohm down to 3.125 kohm) meet at one node, whose Thevenin voltage is vdd times code over 63, and a 32.8 kohm feed resistor carries the difference into pb. The LSB stays at 100 um of res_high_po and the step is set by the feed resistor alone.
- Later: a current into pb gave a step that moved fivefold over corners (cml2cmos-trim-step-corners.md). The present ladder is built from 12.5 kohm units (cml2cmos-ladder-dnl.md) and feeds a replica-inverter amplifier through 63 kohm.
