# div8_static stopped at ss and -40 C

With its master keepers at L = 1 um, the divider did not divide at the ss_cold crossing (ss, 1.71 V, -40 C, res and cap high). fb_clk stayed low after the reset release, so the detector got no feedback edge and the loop could not lock there. The keepers are now 2 um long, and the divider divides at every crossing and sign-off corner.

## Seen

In the div8_static bench at ss_cold, fb_clk never rose. Every measure of the output edges found nothing, signoff voided the run, and the row div8_first_period gave no value (crossing run before the fix, schematic). The other three crossings and tt met the row with a 10.0 ns first period.

A scratch copy of the ss_cold deck showed the first flop stuck in its master. While clk is low the master's input gate should carry q1b (high) onto x1, but x1 settled at 0.68 V, below the trip point of the master NOR, so y1 stayed high and the flop never toggled.

## Cause

The master keeper (xk1n, nfet 0.42/1 um, gate y1 at vdd) fought the input transmission gate. At 20.1 ns in the scratch run the keeper sank 47.7 uA, and the gate's PMOS (0.8/0.15 um) supplied 37.9 uA and its NMOS 10.3 uA. The PMOS has a 0.92 V threshold at ss and -40 C and its source, q1b, had sagged to 1.46 V under the same load, so it had about 0.5 V of overdrive against the keeper's 1.06 V. The NMOS passes a high level only to about vdd less its threshold. At 125 C the thresholds are lower and the gate wins, so the slow sign-off corner passed.

## Attempt 1

The six keeper devices (xk1p, xk1n, xk2p, xk2n, xk3p, xk3n) are now 0.42/2 um in netlists/div8_static.spice. They only hold the master against leakage while clk is high, which a 2 um device still does with a wide margin. The junction areas depend on the width and are unchanged.

While attempt 1 stood, the row div8_first_period_cold judged release_period_min_ns (at least 9.99 ns) at the slow corner moved to -40 C, which is exactly ss_cold. CI makes one extra div8_static run for it, about 1 CPU-minute.

## Runs of attempt 1

All figures are from the schematic. The sign-off corners come from `tools/bench.py signoff/donq.toml div8_static CORNER` (runs/div8_static.tt.txt, .slow.txt, .fast.txt), the row at -40 C from the same slow run, and the crossings from runs/crossings.md. div8_static holds no resistor or MIM, so ss_rc_low reads as slow and ff_rc_high as fast.

| Corner | div_ratio | release_period_min_ns | Recovery time, 1 um and 2 um (ps) | power_uw, 1 um and 2 um |
|---|---|---|---|---|
| tt | 8 | 10.0002 | 57.5, 87.5 | 101.8, 110.7 |
| slow | 8 | 10.0 | 75, at least 97.5 | 91.9, 102.2 |
| fast | 8 | 10.0002 | 40, 57.5 | 114.3, 121.0 |
| slow at -40 C | 8 | 10.0001 | no output, at least 97.5 | no output, 100.8 |
| ss_cold | 8 | 10.0001 | no output, at least 97.5 | no output, 100.8 |
| ff_hot | 8 | 10.0003 | 45, 70 | 94.7, 105.6 |
| ss_rc_low | 8 | 10.0 | 75, at least 97.5 | 91.9, 102.2 |
| ff_rc_high | 8 | 10.0002 | 40, 57.5 | 114.3, 121.0 |

The recovery time is the latest reset release before a rising clk edge that still counts that edge (release_boundary_early_ps). It grows by 17.5 to 30 ps where the bench brackets it, and the first period stays exactly eight clk periods either side of the boundary. The divider draws 6.6 to 11.0 uW more.

Note that the bench bisects the boundary between 100 and 20 ps before the edge and never simulates the 100 ps end. At slow and at both ss crossings every bisection point left the edge uncounted, so the bench reports the window's end (-100 ps) and the recovery time is only known to be at least 97.5 ps there. The bench's window must be widened before that figure is quoted. The first period is unaffected, since a release inside the recovery time only delays the first toggle by one clk period.

## Attempt 1 withdrawn

The lengthened keepers went into commit b5ac3c5 with a row that judged the slow corner at -40 C, and both rows held in CI on f8d9704. In the same runs the whole IP's operating point became fragile. tloop's first operating point failed source stepping and fell back to ngspice's transient operating point (tloop-keeper-operating-point.md), and under the pump_mirror fault the model bench's filter deck at fast, which took 23 s before, was still running at its 16-minute guard, so the fault was not caught. That hang was not reproduced alone, and the keepers are its most likely cause, since no other netlist in that deck changed. With only one of the two keeper changes undone, tloop's source stepping completed again on a scratch copy. The keepers and their rows were taken out again in the next commit, and the case stands on the pending list. A mend must keep a DC path that the operating point can find, for example a keeper that is switched off while the input gate drives, rather than a weaker one.
