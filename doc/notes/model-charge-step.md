# Detector charge needs 2 ps steps

- Seen: the charge slope of pfd, cp and bias near zero error, code 2 at 0.9 V and tt, came out 358.8 uA at 10 ps and at 4 ps maximum step, 371.1 uA at 2 ps and 371.0 uA at 1 ps. The static offset and the slope at ±100 ps moved by under 0.1 ps and 0.1 %.
- Cause: not found. Both pulses are about 100 ps wide near zero error, and the difference of their charges is a few fC on 25 fC each, so a small error in either edge shows as several percent of the slope.
- Fix: the charge deck runs at 2 ps, which agrees with 1 ps within 0.05 %. It costs about 30 s of CPU a corner.
- A shorter cycle would cut that, but with 6 ns cycles the transistor detector stopped with "timestep too small" at a falling input edge, and with 3 ns cycles the charges no longer followed the error. The deck keeps the reference's own period.
