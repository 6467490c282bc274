# pfd did not re-arm at ss and -40 C

With its arming keepers (xukn, xdkn) at L = 2 um, the detector gave neither up nor dn at the ss_cold crossing (ss, 1.71 V, -40 C, res and cap high). Its bench also clocks fb_clk from div8_static, which stopped at the same crossing (crossing-div8_static.md), so both faults showed in one run. The keepers are now 4 um long, and the detector re-arms at every crossing and sign-off corner.

## Seen

The pfd bench at ss_cold stopped at 35.4 ns with a time step too small at node dn, and signoff voided the run (crossing run before the fix, schematic). The other three crossings and tt ran.

A scratch copy of the deck with the divider's keepers at L = 2 um ran to the end and gave fb_clk edges, but up and dn stayed at 0 V and every width measure found nothing. The arming node ua, which xupi should pull to vdd while ref is low, settled at 0.62 V, and da did the same. The sense inverter never flipped, so neither flop could be set.

## Cause

The arming node is held by a keeper. While ua is low, uab is high and xukn (nfet 0.42/2 um) held ua low. xupi (pfet 0.42/0.3 um) must win against it when ref falls. At ss and -40 C the PMOS threshold is close to 0.9 V, so xupi lost and ua stopped at the level where the two currents meet. This is the same PMOS-against-NMOS-keeper ratio that stopped div8_static at the crossing. At 125 C the thresholds are lower and xupi wins, so the slow sign-off corner passed.

The same fight slowed the re-arm at the fast sign-off corner (ff, 1.89 V, -40 C). In the frequency-error case of the bench the reset ends about 1.2 ns before the next ref edge. A scratch copy of that case at fast showed ua still at 0.87 V, below vdd/2, when ref rose at 25.7 ns, and up did not rise until the next ref edge at 35.7 ns. freq_err_up_on_pct read 26.7 % at fast against about 39 % at tt and slow. No row judges that figure, so sign-off did not flag it. With the fix, ua crosses vdd/2 0.3 ns after up falls, and up follows every ref edge.

## Attempt 1

xukn and xdkn are now 0.42/4 um in netlists/pfd.spice. They only hold ua and da low against the leakage of an off xupi or xdpi while ref or fb is high. The junction areas depend on the width and are unchanged.

While attempt 1 stood, the row pfd_rearm_cold judged gain_20 (at least 1) at the slow corner moved to -40 C, which is exactly ss_cold. gain_20 is the slope of up minus dn width against the pin error over the +20 and -20 ps cycles, so it needs pulses on both sides in two cycles well after the start, each after a re-arm. A detector that does not re-arm gives no width and the run is voided, so the row fails. The present design gives 1.25 to 1.39 at every crossing and sign-off corner. CI makes one extra pfd run for the row, 3.0 CPU-minutes (signoff sim of pfd at slow, user and system), and no other, because no other row judges the pfd bench.

## Runs of attempt 1

All figures are from the schematic, with the divider's keepers at 2 um as well. The sign-off corners come from `tools/bench.py` at tt, slow and fast (runs/pfd.tt.txt, .slow.txt, .fast.txt) and the crossings from runs/crossings.md. tools/bench.py was given a copy of signoff/donq.toml without the pfd_rearm_cold row, because with that row `signoff sim ... pfd --corner slow` makes only the -40 C run and the record needs the corner's own. The header of each record names that copy.

| Corner | reset_pulse_ps | width_diff_zero_ps | gain_20 | static offset at 0.55, 0.85, 1.15 V (ps) | power_uw | freq_err_up_on_pct |
|---|---|---|---|---|---|---|
| tt, before | 104.03 | -2.32 | 1.320 | -4.21, 2.01, 3.23 | 140.0 | 39.1 |
| tt | 103.99 | -2.32 | 1.320 | -4.46, 2.60, 3.75 | 139.5 | 39.1 |
| slow, before | 134.34 | -3.44 | 1.369 | -4.77, 1.47, 3.84 | 126.4 | 39.5 |
| slow | 134.33 | -3.44 | 1.371 | -4.64, 1.57, 3.80 | 128.6 | 39.5 |
| fast, before | 77.70 | -2.17 | 1.266 | -3.52, 3.06, 4.78 | 179.4 | 26.7 |
| fast | 77.69 | -2.15 | 1.266 | -3.24, 3.10, 4.80 | 153.7 | 44.2 |
| ss_cold, before | run voided | | | | | |
| ss_cold | 132.29 | -1.53 | 1.247 | -3.60, 1.17, 4.02 | 125.0 | 39.5 |
| ff_hot | 102.75 | -3.41 | 1.393 | -3.98, 1.10, 3.38 | 141.0 | 39.1 |
| ss_rc_low | 134.25 | -3.64 | 1.371 | -4.60, 1.64, 5.20 | 128.7 | 39.5 |
| ff_rc_high | 77.77 | -2.03 | 1.266 | -4.81, 2.96, 4.63 | 153.5 | 44.2 |

The slow run at -40 C for the row gave gain_20 = 1.247, the same as the ss_cold crossing. The pulse widths, gains and delays hardly move. The static offsets move by up to 0.6 ps, partly through the divider's edges. At fast and ff_rc_high the power falls by 26 uW and the up share in the frequency-error case rises from 26.7 to 44.2 %, both from the re-arm above. 44.2 % is above the other corners' 39 %, and that case was not examined further.

The model, loop and spur benches also simulate pfd and div8_static, and they were not rerun with the fix.

## Attempt 1 withdrawn

The lengthened keepers went into commit b5ac3c5 with a row that judged the slow corner at -40 C, and both rows held in CI on f8d9704. In the same runs the whole IP's operating point became fragile. tloop's first operating point failed source stepping and fell back to ngspice's transient operating point (tloop-keeper-operating-point.md), and under the pump_mirror fault the model bench's filter deck at fast, which took 23 s before, was still running at its 16-minute guard, so the fault was not caught. That hang was not reproduced alone, and the keepers are its most likely cause, since no other netlist in that deck changed. With only one of the two keeper changes undone, tloop's source stepping completed again on a scratch copy. The keepers and their rows were taken out again in the next commit, and the case stands on the pending list. A mend must keep a DC path that the operating point can find, for example a keeper that is switched off while the input gate drives, rather than a weaker one.
