# Extracted core stops at the first time step with KLU

- Seen: with the drawn core's extraction in place of its schematic, the vco bench stopped in every band with "Timestep too small; initial timepoint", the trouble node inside the bias block. The operating point converged (source stepping, as on the schematic). The same deck ran with the parasitic capacitors removed, and for every first step from 0.01 to 3 ps it failed with them. Dropping the capacitors under 0.5 fF (131 of 272, 12 fF in all) let it run, and dropping those under 0.2 fF did not. A bisection over the capacitors found no single one; the failure needed capacitors from both halves.
- Cause: KLU. With the sparse solver (`.options sparse`) the same deck ran every band, about 7 % slower than KLU on the schematic. We did not find which pivot KLU loses.
- Also tried: `.options cshunt=1e-17` (0.01 fF from every node to ground) let KLU start, but it stopped the varactors from tuning at all (every band flat in vctrl to 0.1 MHz), so it was dropped. gmin=1e-10, rshunt, gear integration, itl4=200 and trtol did not help.
- Fix: every deck that holds the core uses the sparse solver, except tloop. tloop's first 22 ns on the extraction ran with KLU and took 99 s against 106 s with the sparse solver, so it keeps KLU (scratch runs under build/work/coord/tl, 2026-12-21).
