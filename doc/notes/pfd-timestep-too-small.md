# Timestep too small at close breakpoints

- Seen: a scratch phase sweep stopped with "Timestep too small" at 27 ns, where the fb source fell 5 ps after the reference source (scratch run, schematic, tt).
- Cause: the fb falling edge followed the phase error, so two PWL breakpoints sat a few ps apart.
- Fix: only the rising edge that is measured moves with the error. The falling edges stay at fixed times well away from the other source's.
