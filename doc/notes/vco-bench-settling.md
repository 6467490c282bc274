# vco bench read the oscillator before it settled

The first vco bench ran one transient per grid point and read the frequency 6 to 10 ns after the start. In the loop, band 6 held 32 x 97.5 MHz at 1.008 V where the bench gave 0.955 V (tloop-preset-tail.md). About half of that gap was the time step, and the rest was settling that the bench never saw.

## Cause

- The oscillation shifts the tank common mode and the varactor gates by about 0.1 V when it starts. The gates return that charge to the taps, and each tap carried 5.2 pF. The three tap capacitors moving together against the ladder settled with a time constant of about 40 ns (band 8 at tt drifted 4.2 MHz between 8 and 115 ns in a scratch run of the first-cut core).
- vb1 was also the reference loop's input, but separating the two did not change this drift. The taps themselves set it.
- The trapezoidal rule runs the tank slow by (wh)²/12, 0.13 % at 50 steps a cycle and 0.03 % at 100.

## Fix in the circuit

- Tap capacitors of 0.25 pF in place of 5.2 pF, the tap ladder at 320 uA in place of 160 uA, and gate resistors of 9 kohm in place of 20 kohm. After a 0.15 V step of vctrl the frequency now settles with a time constant of 3 to 6 ns (settle_tau_ns of runs/vco.{tt,slow,fast}.txt), and after a start in about the same time.
- The reference loop has its own divider (bias-tap-recovery.md).

## Fix in the bench

- One transient per band. vctrl holds 0.4 V for 18 ns while the oscillator starts, then steps through 0.55 to 1.3 V in 0.15 V levels of 12 ns, with 0.5 ns ramps. The levels are the grid of the fitted model's table between 0.4 and 1.3 V.
- Each level is read in three windows of six cycles, started 2.8 ns apart and ending with the level. With d1 and d2 the frequency changes between the windows and r = d2/d1, the remainder to the final value is |d2| r/(1 - r), the tail of an exponential with that time constant. A ratio outside 0 < r < exp(-2.8/50) is taken at that bound, a 50 ns time constant, so a drift that does not decay like an exponential is never read as small. The bench prints the worst remainder as settle_rem_mhz and the time constant there as settle_tau_ns.
- The time step is 100 steps a cycle of the band above (2.7 ps for band 0) and never more than 3 ps.
- The oscillator starts from a 50 fC kick into ip. We first preset the tank common mode by .ic at its running value, which removed the start transient, but a transient started from the forced operating point failed Newton at its first step in about 3 % of starts (qvco-varactor-convergence.md).
- The first version used windows of 2.4 ns. At slow, band 15 runs at 2.72 GHz and six cycles after the first crossing no longer fit, so the last measure of the run failed. The windows are now 2.8 ns, enough down to 2.5 GHz.

## Result

| Corner | settle_rem_mhz | settle_tau_ns | ngspice analysis time |
|---|---|---|---|
| tt | 0.354 | 3.7 | 381 s |
| slow | 0.514 | 4.5 | 385 s |
| fast | 0.182 | 3.3 | 412 s |

The three corners ran with other simulations beside them on the 8-core machine (runs/vco.{tt,slow,fast}.md). The first bench took 15 to 19 minutes a corner.

The loop's preset is read from the tt record, corrected for the loop's longer time step (tloop-preset.md).
