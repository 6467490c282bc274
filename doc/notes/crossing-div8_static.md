# div8_static stopped at ss and -40 C

With its master keepers always on (0.42/1 um), the divider did not divide at the ss_cold crossing (ss, 1.71 V, -40 C, res and cap high). fb_clk stayed low after the reset release, so the detector got no feedback edge and the loop could not lock there. The master keepers are now clocked (attempt 2). Each keeper is off while its input gate is open, so the gate no longer fights it, and the divider divides at every crossing and sign-off corner. Attempt 1 (longer keepers) and attempt 3 (a wider input PMOS) also divided everywhere, but both were withdrawn for the whole IP's operating point.

## Seen

In the div8_static bench at ss_cold, fb_clk never rose. Every measure of the output edges found nothing, signoff voided the run, and the row div8_first_period gave no value (crossing run before the fix, schematic). The other three crossings and tt met the row with a 10.0 ns first period.

A scratch copy of the ss_cold deck showed the first flop stuck in its master. While clk is low the master's input gate should carry q1b (high) onto x1, but x1 settled at 0.68 V, below the trip point of the master NOR, so y1 stayed high and the flop never toggled.

## Cause

The master keeper (xk1n, nfet 0.42/1 um, gate y1 at vdd) fought the input transmission gate. At 20.1 ns in the scratch run the keeper sank 47.7 uA, and the gate's PMOS (0.8/0.15 um) supplied 37.9 uA and its NMOS 10.3 uA. The PMOS has a 0.92 V threshold at ss and -40 C and its source, q1b, had sagged to 1.46 V under the same load, so it had about 0.5 V of overdrive against the keeper's 1.06 V. The NMOS passes a high level only to about vdd less its threshold. At 125 C the thresholds are lower and the gate wins, so the slow sign-off corner passed.

## Attempt 1

The six keeper devices (xk1p, xk1n, xk2p, xk2n, xk3p, xk3n) were made 0.42/2 um in netlists/div8_static.spice. They only hold the master against leakage while clk is high, which a 2 um device still does with a wide margin. The junction areas depend on the width and are unchanged.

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

## Attempt 2, clocked keepers

Each master keeper is now a clocked inverter, as in a C2MOS latch. The long keeper devices (xk1p, xk1n, still 0.42/1 um) drive x1 through a clocked pair (xc1p on clkb, xc1n on clk, 0.42/0.15 um) placed next to x1. The keeper is off while clk is low and the input gate is open, and it holds x1 only while clk is high. The second and third flops get the same keeper (xc2p, xc2n, xc3p, xc3n), clocked by q1 and q2 as their own gates are. No other device changed.

## Runs of attempt 2

All figures are from the schematic. The sign-off corners come from `tools/bench.py signoff/donq.toml div8_static CORNER` (runs/div8_static.tt.txt, .slow.txt, .fast.txt) and the crossings from `crossings/run.py --blocks div8_static --jobs 2` (runs/crossings.md). The slow corner at -40 C was run as `signoff sim signoff/donq.toml div8_static --corner slow --at temp=-40`, which is the row div8_first_period_cold that attempt 1 carried. The present netlist's figures are those recorded before this change.

| Corner | release_period_min_ns | Recovery time, present and attempt 2 (ps) | power_uw, present and attempt 2 |
|---|---|---|---|
| tt | 10.0 | 57.5, 67.5 | 101.8, 94.4 |
| slow | 10.0 | 75, 97.5 | 91.9, 87.9 |
| fast | 10.0002 | 40, 47.5 | 114.3, 101.3 |
| slow at -40 C | 9.99964 | no output, at least 97.5 | no output, 81.8 |
| ss_cold | 9.99964 | no output, at least 97.5 | no output, 81.8 |
| ff_hot | 10.0003 | 45, 57.5 | 94.7, 91.8 |
| ss_rc_low | 10.0 | 75, 97.5 | 91.9, 87.9 |
| ff_rc_high | 10.0002 | 40, 47.5 | 114.3, 101.3 |

div_ratio is 8 at every corner (8.00011 at slow), and the duty cycle stays between 49.3 and 49.8 %. The divider draws 2.9 to 13.0 uW less, because the input gate no longer drives against a keeper while x1 changes. Each run took about 1 CPU-minute on one thread (56.6 to 71.5 s).

The recovery time grows by 7.5 to 22.5 ps. We think the stack node between xk1p and xc1p causes it. It charges to vdd while y1 is low in reset, keeps that charge after the release, and shares it onto x1 at the next rising clk edge, which pushes x1 back toward its reset level. The first period is still exactly eight clk periods on either side of the boundary. At ss_cold every bisection point left the edge uncounted, so the recovery time there is only known to be at least 97.5 ps, as with attempt 1.

Two other forms of the clocked keeper were tried on scratch copies of the netlist and not kept.

- The keeper inverter always on, with its output switched onto x1 by a transmission gate open while clk is high. tloop's first operating point failed source stepping, and ngspice's transient operating point was still running at 917 s when it was stopped. The block bench was not run.
- The clocked pair at the rails and the long devices next to x1. The row held at ss_cold (9.9996 ns) and tt (10.0002 ns), but every bisection point counted the edge, so the recovery boundary moved later than the bench's window (-100 to -20 ps). At tt, releases 5 and 20 ps after the clk edge still took that edge. The bench's boundary case then no longer lands on the boundary, so the row would not test it. tloop's source stepping also failed (stopped at 155 s in the transient operating point).

## Whole-IP operating point of attempt 2

The check rebuilds the cells of the last CI run with this netlist and the present pfd and cml2cmos netlists. It runs tloop's first operating point at tt with source stepping only, as the tloop testbench sets it, and the model bench's filter deck (.op, then .ac) at tt, slow and fast. Times are wall-clock seconds on a shared machine.

| Deck | Present netlist | Attempt 2 |
|---|---|---|
| tloop at tt | source stepping completed, 5.5 s | source stepping completed, 8.9 s |
| filter at tt | direct, 6.7 s | dynamic gmin stepping, 14.7 s |
| filter at slow | dynamic gmin stepping, 10.8 s | dynamic gmin stepping, 10.9 s |
| filter at fast | source stepping completed, 53.9 s | source stepping failed, transient operating point, 57.1 s |
| filter at fast, pump_mirror fault | source stepping failed, transient operating point, 41.1 s | source stepping failed, transient operating point, 46.0 s |

tloop's operating point is the same (vctrl 0.917 V, fb_clk 0.2 uV) with 12 uA less supply current. Every filter figure matches the present netlist's to three digits. The filter deck at fast finds its operating point by a different route, but it finished in a similar time, and under the pump_mirror fault (the case that hung in CI with attempt 1) the present netlist takes the same route. We keep attempt 2 on this check.

Note that this check cannot tell a robust netlist from a lucky one. Small changes that leave the divider's function alone decide whether tloop's source stepping completes:

| Divider netlist | tloop at tt |
|---|---|
| present | completed, 8.8 s |
| present, keepers 0.43 um wide | stopped at the 240 s time-out |
| present, xon 3.05 um wide | stopped at the 180 s time-out |
| attempt 2 | completed, 9.0 s |
| attempt 2, clocked pair 0.43 um wide | completed, 10.5 s |
| attempt 2, xon 3.05 um wide | stopped at the 180 s time-out |
| attempt 2, keepers 1.05 um long | stopped at the 180 s time-out |

In every run ngspice first reports a singular matrix at a varactor node of the extracted core. The divider is in reset in this deck, so every node of it is forced. Its details still decide whether the solver's path reaches the end, so a later change in pfd or cml2cmos can undo this pass, and the check must be repeated with the netlists that are committed together.

## Attempt 3, wider input PMOS

The input gates' PMOS devices (xm1p, xm2p, xm3p) were widened from 0.8 to 1.6 um, with the keepers always on at 0.42/1 um as in the present netlist. This is the device that lost to xk1n at ss_cold.

| Corner | release_period_min_ns | Recovery time (ps) | power_uw |
|---|---|---|---|
| tt | 10.0002 | 42.5 | 101.8 |
| ss_cold | 10.0001 | at least 97.5 | 107.5 |
| ff_hot | 10.0003 | 32.5 | 96.7 |
| ss_rc_low | 10.0002 | 57.5 | 93.6 |
| ff_rc_high | 10.0002 | 30 | 112.3 |

The runs were `signoff sim crossings/donq.toml div8_static --corner CORNER -j 1 --samples 0` on the schematic, about 1 CPU-minute each. The divider divided at every crossing and its recovery time was the shortest of the three attempts. tloop's first operating point failed source stepping, and the transient operating point was still running at 278 s when it was stopped. The filter deck found its operating point directly at tt, by gmin stepping at slow and by the transient operating point at fast. Attempt 3 was withdrawn, and the netlist holds attempt 2.

## Other testbenches with the divider

With attempt 2, div4_tspc's row div4_top_band holds at tt, slow and fast (3.99999), and its power_div8_mw falls from 0.100, 0.090 and 0.113 mW to 0.093, 0.086 and 0.100 mW. The pfd testbench judges no row. At fast its frequency-error run gives freq_err_up_on_pct 20.8 against 26.7 with the present netlist, and its static offsets move by up to 0.6 ps. The model, loop, spur, tloop and swap_div testbenches were not run with attempt 2.
