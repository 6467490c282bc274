# Cold start loses lock at long time steps

- Seen: with the maximum step at 1 ns, the first cold-start deck (planned tt table, ideal filter and hold, 97.5 MHz) never locked. The phase error swept through ±4 ns for 8 us after loop closing, vctrl sat near 1.7 V, and the calibration ended in cal_fail after band steps. At 400 ps it ended the same way. At 100 ps with XSPICE's trtol left at 7 (xtrtol=7) in place of the 1 that ngspice sets for XSPICE parts, the deck of the time (vctrl_ref on transistors, 97.54 MHz) also ended in cal_fail.
- Cause: pfd_beh sets each state from a pulse of about 40 ps made by an RC edge, and fb_clk is a smooth tanh edge from the model with no breakpoint of its own. A step longer than the pulse can pass over it, so the pump sees a wrong or missing pulse in cycles where fb is far from the reference. The reference source's own breakpoints do not help at the fb edge.
- Fix: model/coldstart.sp runs with 100 ps as the maximum step and trtol as ngspice sets it. On the first deck, 10, 50, 100 and 200 ps gave the same lock bit (21.058 us), the same cal_done (22.268 us) and a start of the phase criterion within 21 ns (18.216 to 18.237 us), at 312, 91, 70 and 59 s of CPU. On the deck with the behavioural hold at 95.3 MHz, 50 ps gave the same figures as 100 ps to the nanosecond (phase criterion from 18.580 us, lock with cal_done at 22.778 us, vctrl 0.9893 V) at 103 s against 70 s.

The model's phase is a voltage on its own 1 F node, the integral of its frequency. Trap integrates it exactly while the frequency holds between steps, so the time step does not slow the model the way it slows an LC tank.
