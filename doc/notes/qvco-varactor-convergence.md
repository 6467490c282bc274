# QVCO: Newton failures in the varactor model

- Seen: runs stopped with "out of range for cosh" in cap_var_lvt followed by "Timestep too small", either at the first time step or at random points of the cycle. With w = 1 um varactors and a 28 fs first step, 3 of 60 points failed, and 21 of 60 with a 280 fs first step.
- Cause: the series resistance of the kit model has an abs() corner at Vgw = 0.16 V whose term is up to ten times the rest of the resistance at w = 1 um. Newton steps across it can throw a node far out, and the cosh of the charge expression then overflows.
- Fix: varactors of w = 4.5 um, l = 0.18 um (the corner term is about 4x the rest), and a transient started with tstep = 0.1p so that the first step is 1 fs. Smoothing the corner in a private copy of the model also removed the failures, which confirmed the cause.

## Second pass

- Seen: with the present sections (7.3/0.18, 8 fingers, behind 64 fF) the first step of 1 fs failed in about 1 to 3 % of fresh starts, always at the first time point and on the internal node of one varactor. A start from an operating point forced by .ic on the tank nodes failed more often. The failures came and went with changes of a few tenths of a percent anywhere in the circuit.
- Fix: the vco and qvco_bias benches start with tstep = 0.03p, a first step of 0.3 fs, and with a current kick in place of an .ic. Over 624 fresh starts of this and nearby designs (16 bands, three corners, several vctrl values) none failed, against 10 of 672 with tstep = 0.1p (none of 80 for the first-cut core).
- The iq bench hit it with tstep = 0.1p at slow in band 0 and now starts with 0.03p as well (iq-bench.md).
- Open: other benches that start this core with tstep = 0.1p, tloop among them, can hit the same failure in a few percent of their starts.
