# ngspice stopped at a clock breakpoint

- Seen: the vctrl_ref bench stopped with "Timestep too small" at 127 ns, a falling edge of the monitor clock, when run with a 20 ps step. Moving the clock moved the failure to the next such edge. It failed with gear as well, and with the comparators removed.
- Cause: not found. The same deck runs to the end with 25, 50 and 100 ps steps.
- Fix: the bench steps at 25 ps, well below the comparator and hold edges it resolves.
