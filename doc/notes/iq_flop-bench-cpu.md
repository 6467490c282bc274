# iq_flop bench over its CPU share

- Seen: the bench took 125 to 183 s a corner (runs/iq_flop.*, first records), three times its 60 s share of CI. It ran 22 transients of 2.3 ns at a 2 ps step: two for the phase order, and for each starting value of q two end checks at ±70 ps and eight bisection steps.
- Cause: every transient carried four driven phases, although clk180 reaches nothing the flop sees, and four of the 22 runs repeated what the phase-order runs already show. The step was finer than the decision needs.
- Fix, each step checked against the figures of the run before it:
  - clk180 and its driver and load are left out.
  - The bisection runs between the two phase-order runs (lead ±78.125 ps), which serve as its end checks, so the four end runs are gone. sweep_ends_ok now reads 1 when the I-ahead run reads 1 and the Q-ahead run reads 0. The resolution is 0.61 ps, against 0.55 ps before.
  - Each transient stops at 2.05 ns, just past the read 250 ps after the fifth clk0 edge (1.93 ns at slow).
  - The maximum step is 3 ps. Against 2 ps the sampling points moved by 0.01 ps at tt and slow.
- Reading at the third clk0 edge instead of the fifth would have saved another 40 %, but the sampling point with q starting low moved from 8.9 to 13.7 ps at slow, so the fifth edge stays.

| Corner | Before: wall time, aperture | After: CPU, aperture (runs/iq_flop.*) |
|---|---|---|
| tt | 125 s, 3.70 ps | 29.8 s, 3.62 ps |
| slow | 183 s, 8.85 ps (6.12 ps with q starting high) | 28.8 s, 9.25 ps (6.20 ps) |
| fast | 166 s, 0.01 ps | 29.8 s, 0.18 ps |

The first records give wall time, taken beside other runs, and not CPU. decision_ps and power_uw moved by 0.2 % or less at every corner.
