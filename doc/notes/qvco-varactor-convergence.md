# QVCO: Newton failures in the varactor model

- Seen: runs stopped with "out of range for cosh" in cap_var_lvt followed by "Timestep too small", either at the first time step or at random points of the cycle. With w = 1 um varactors and a 28 fs first step, 3 of 60 points failed, and 21 of 60 with a 280 fs first step.
- Cause: the series resistance of the kit model has an abs() corner at Vgw = 0.16 V whose term is up to ten times the rest of the resistance at w = 1 um. Newton steps across it can throw a node far out, and the cosh of the charge expression then overflows.
- Fix: varactors of w = 4.5 um, l = 0.18 um (the corner term is about 4x the rest), and a transient started with tstep = 0.1p so that the first step is 1 fs. Smoothing the corner in a private copy of the model also removed the failures, which confirmed the cause. No failure was seen since, in about 380 scratch points and in the three vco bench runs (161 transients each).
