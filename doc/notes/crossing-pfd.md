# pfd did not re-arm at ss and -40 C

With its arming keepers (xukn, xdkn) at L = 2 um, the detector gave neither up nor dn at the ss_cold crossing (ss, 1.71 V, -40 C, res and cap high). Its bench also clocks fb_clk from div8_static, which stopped at the same crossing (crossing-div8_static.md), so both faults showed in one run. Each keeper now sits in series with an NMOS gated by its side's input (attempt 2), so it is off while the arming device drives. The detector re-arms at every crossing and sign-off corner, and the whole IP's operating point is found as before.

## Seen

The pfd bench at ss_cold stopped at 35.4 ns with a time step too small at node dn, and signoff voided the run (crossing run before the fix, schematic). The other three crossings and tt ran.

A scratch copy of the deck with the divider's keepers at L = 2 um ran to the end and gave fb_clk edges, but up and dn stayed at 0 V and every width measure found nothing. The arming node ua, which xupi should pull to vdd while ref is low, settled at 0.62 V, and da did the same. The sense inverter never flipped, so neither flop could be set.

## Cause

The arming node is held by a keeper. While ua is low, uab is high and xukn (nfet 0.42/2 um) held ua low. xupi (pfet 0.42/0.3 um) must win against it when ref falls. At ss and -40 C the PMOS threshold is close to 0.9 V, so xupi lost and ua stopped at the level where the two currents meet. This is the same PMOS-against-NMOS-keeper ratio that stopped div8_static at the crossing. At 125 C the thresholds are lower and xupi wins, so the slow sign-off corner passed.

The same fight slowed the re-arm at the fast sign-off corner (ff, 1.89 V, -40 C). In the frequency-error case of the bench the reset ends about 1.2 ns before the next ref edge. A scratch copy of that case at fast showed ua still at 0.87 V, below vdd/2, when ref rose at 25.7 ns, and up did not rise until the next ref edge at 35.7 ns. freq_err_up_on_pct read 26.7 % at fast against about 39 % at tt and slow. No row judges that figure, so sign-off did not flag it. With attempt 1, ua crossed vdd/2 0.3 ns after up fell, and up followed every ref edge.

## Attempt 1

xukn and xdkn were made 0.42/4 um in netlists/pfd.spice. They only hold ua and da low against the leakage of an off xupi or xdpi while ref or fb is high. The junction areas depend on the width and are unchanged.

While attempt 1 stood, the row pfd_rearm_cold judged gain_20 (at least 1) at the slow corner moved to -40 C, which is exactly ss_cold. gain_20 is the slope of up minus dn width against the pin error over the +20 and -20 ps cycles, so it needs pulses on both sides in two cycles well after the start, each after a re-arm. A detector that does not re-arm gives no width and the run is voided, so the row fails. Attempt 1 gave 1.25 to 1.39 at every crossing and sign-off corner. CI makes one extra pfd run for the row, 3.0 CPU-minutes (signoff sim of pfd at slow, user and system), and no other, because no other row judges the pfd bench.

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

## Attempt 2

The pull-down keepers are switched off while the arming devices drive. xukn (0.42/2 um, gate uab) now reaches vss through xuks, an NMOS of 0.42/0.15 um gated by ref, and xdkn through xdks, gated by fb. While the input is high, xupi or xdpi is off and the keeper holds the arming node low against its leakage as before. Once the input falls, the keeper is open and xupi or xdpi pulls the node up with nothing to fight. The reset is unchanged, since xunr and xdnr are 2.5 um wide and do not need the keeper.

An earlier keeper gated by the input dipped the arming node on every edge (note "Arming node dipped on every input edge"). That path conducted while the node was high. Here xukn's gate is uab, which is low while ua is high, so no path conducts at the input edge. gain_200, which showed that dip, moves by less than 0.002 at every sign-off corner and crossing.

No new bistable node is added, and with the input low the arming node has only a pull-up, so the operating point has one fewer state to choose from.

## Runs of attempt 2

All figures are from the schematic. The sign-off corners were run with `signoff sim signoff/donq.toml pfd --corner C` and recorded with `tools/bench.py signoff/donq.toml pfd C` (runs/pfd.tt.txt, .slow.txt, .fast.txt), and the crossings with `crossings/run.py --blocks pfd --jobs 2` (runs/crossings.md). The present divider (keepers at 1 um) was used in all of them, so the "before" rows are the records and crossing runs of the commit that withdrew attempt 1.

The present divider gives no fb_clk edge at ss_cold, so the bench's calibration finds nothing and the 0.85 V run stops at 35.4 ns at node xpfd.uc (runs/crossings.md). That column says nothing about the detector. The ss_cold row below comes from a scratch copy of the project with the divider's keepers at 2 um (its attempt 1) and the detector of attempt 2, run with `signoff sim crossings/donq.toml pfd --corner ss_cold`. A full pfd run takes 2.2 to 2.7 CPU-minutes (user and system) at every corner.

| Corner | reset_pulse_ps | width_diff_zero_ps | gain_20 | static offset at 0.55, 0.85, 1.15 V (ps) | power_uw | freq_err_up_on_pct |
|---|---|---|---|---|---|---|
| tt, before | 104.03 | -2.32 | 1.320 | -4.21, 2.01, 3.23 | 140.0 | 39.1 |
| tt | 103.68 | -2.31 | 1.324 | -4.05, 2.00, 3.22 | 132.0 | 39.1 |
| slow, before | 134.34 | -3.44 | 1.369 | -4.77, 1.47, 3.84 | 126.4 | 39.5 |
| slow | 133.80 | -3.44 | 1.377 | -4.68, 1.47, 3.76 | 122.9 | 39.5 |
| fast, before | 77.70 | -2.17 | 1.266 | -3.52, 3.06, 4.78 | 179.4 | 26.7 |
| fast | 77.49 | -2.18 | 1.270 | -3.90, 2.93, 4.63 | 143.5 | 44.2 |
| ss_cold, before | no up or dn | | | | | |
| ss_cold, divider at 2 um | 132.15 | -1.50 | 1.249 | -3.59, 1.27, 4.18 | 115.0 | 39.5 |
| ff_hot, before | 102.79 | -3.42 | 1.394 | -4.27, 0.95, 3.44 | 138.5 | 39.1 |
| ff_hot | 102.39 | -3.43 | 1.403 | -4.28, 0.92, 3.34 | 135.5 | 39.1 |
| ss_rc_low, before | 134.26 | -3.65 | 1.370 | -4.67, 1.60, 5.24 | 126.5 | 39.5 |
| ss_rc_low | 133.71 | -3.64 | 1.377 | -4.59, 1.59, 5.16 | 123.1 | 39.5 |
| ff_rc_high, before | 77.78 | -2.05 | 1.266 | -5.09, 2.93, 4.59 | 179.2 | 26.7 |
| ff_rc_high | 77.57 | -2.04 | 1.270 | -5.47, 2.83, 4.41 | 143.3 | 44.2 |

- The reset pulse, width difference and gains move by less than 0.6 ps and 0.01. The path delays move by at most 0.4 ps.
- The static offsets move by up to 0.38 ps, at 0.55 V at fast and ff_rc_high.
- The detector draws 3 to 8 uW less at tt, slow and the hot crossings, and 36 uW less at fast and ff_rc_high. That is the fight current of the old re-arm, which lasted longest at -40 C and 1.89 V.
- At ss_cold (scratch copy), ua and da cross vdd/2 0.87 ns after ref or fb falls, with 4 ns left before the next rising edge.

freq_err_up_on_pct at fast and ff_rc_high rises from 26.7 % to 44.2 %, the value attempt 1 gave. We traced the ref, fb_clk, up and ua edges of that case at tt and fast on scratch copies of the deck. With attempt 2 the detector behaves alike at both corners. A ref edge that comes inside the reset started by an fb_clk edge is lost, which is the cycle slip of the 10 % frequency error. Before the slip up is high for most of each cycle, and after it only for the growing lead of ref. At tt the slip comes at 25.7 ns, where ref and fb_clk rise together, and at fast at 35.7 ns, 0.26 ns after fb_clk, because fb_clk's edges come 1.4 ns earlier against ref there (13.2 ns against 14.6 ns for the first). The window from 10 to 65.6 ns therefore holds one more cycle with up high at fast. The 44.2 % comes from where the slip falls in the window and not from the detector.

The row pfd_rearm_cold of attempt 1 was checked on the scratch copy (divider at 2 um) with a copy of signoff/donq.toml that holds it. `signoff sim ... pfd --corner slow` made only the -40 C run and reported the row met with gain_20 = 1.249, the ss_cold value.

## Whole-IP operating point, attempt 2

A scratch check outside the repository rebuilds the cells of the last CI run (f8d9704) with the candidate netlists of div8_static, pfd and cml2cmos, and runs tloop's first operating point at tt with source stepping only, and the model bench's filter deck (.op, then .ac) at tt, slow and fast. Its times are ngspice wall times on a shared machine.

| Netlists | tloop at tt | filter tt | filter slow | filter fast |
|---|---|---|---|---|
| present | source stepping completed, 5.5 s | direct, 6.7 s | dynamic gmin, 10.8 s | source stepping after both gmin methods failed, 53.9 s |
| attempt 2 | source stepping completed, 9.0 s | direct, 7.3 s | dynamic gmin, 13.1 s | as present, 41.3 s |
| attempt 2, divider at 2 um | source stepping completed, 6.5 s | direct, 8.3 s | dynamic gmin, 14.1 s | as present, 50.1 s |

The stepping path of every deck is that of the present netlists, and tloop's vctrl, fb_clk and quadrature nodes agree to within 0.1 uV, with 0.2 uA less supply current. The filter figures are those of the present netlists, except all_c at fast with the divider at 2 um (1.704 pF against 1.589 pF), which comes from the divider.

The hang in CI was in the filter deck at fast under the pump_mirror fault. We ran that deck from CI's fault run folder in the same way, with the three cells replaced.

| Netlists | filter fast under pump_mirror |
|---|---|
| CI's run of f8d9704 (attempt 1, divider at 2 um) | still running at the 1200 s limit |
| present | source stepping failed, transient operating point, 55.6 s |
| attempt 2 | source stepping completed after both gmin methods failed, 68.2 s |
| attempt 2, divider at 2 um | as attempt 2, 50.3 s |

The first row reproduces CI's hang, which had not been reproduced before. With attempt 2 the deck finds its operating point by source stepping, where the present netlists fall back to the transient operating point.

Attempt 2 is kept.

## Attempt 3

Attempt 3 sized the arming devices instead and left the keepers as plain 0.42/2 um pull-downs. xupi and xdpi went from 0.42/0.3 um to 1/0.3 um, 2.4 times the current, with their junction areas scaled to the width. It was run on a scratch copy from the same base as attempt 2, so it is not in netlists/pfd.spice. The sign-off corners were run with `signoff sim signoff/donq.toml pfd --corner C` and the present divider, and ss_cold as for attempt 2, all on the schematic.

| Corner | reset_pulse_ps | width_diff_zero_ps | gain_20 | static offset at 0.55, 0.85, 1.15 V (ps) | power_uw | freq_err_up_on_pct |
|---|---|---|---|---|---|---|
| tt | 105.59 | -2.38 | 1.298 | -4.01, 2.13, 3.55 | 135.2 | 39.1 |
| slow | 136.60 | -3.52 | 1.346 | -4.80, 1.68, 4.13 | 125.0 | 39.6 |
| fast | 78.86 | -2.19 | 1.249 | -4.54, 2.79, 4.79 | 148.1 | 44.2 |
| ss_cold, divider at 2 um | 133.79 | -1.61 | 1.231 | -3.57, 1.49, 4.54 | 120.5 | 39.6 |

The detector re-armed at ss_cold as well. The larger drain of xupi loads ua, so the reset pulse grew by 1.2 to 2.3 ps and gain_20 fell by about 0.02. The fight itself stays, only shorter, so the power fell less than with attempt 2.

The same check with attempt 3 (present divider) found tloop's operating point by source stepping as before, in 6.9 s, and the filter deck at slow as before. At tt the filter deck now needed dynamic gmin stepping and took 17.9 s, where the present netlists converge directly in 6.7 s. At fast, without any fault, the filter deck was still running at the check's 1200 s limit, against 53.9 s before. It matches the hang seen in CI with attempt 1, so attempt 3 is withdrawn. Why the wider arming device upsets that operating point was not traced. Unlike attempt 2, it leaves the ratioed fight in place and only tips its balance.

## Status

With attempt 2 the detector re-arms at every crossing and sign-off corner. The bench can show this at ss_cold only with a divider that divides there, so the ss_cold crossing of the pfd bench stays failed in runs/crossings.md until the divider's case is mended. The scratch figures above give gain_20 = 1.249 at ss_cold. The model, loop, tloop and spur benches also simulate the detector, and they were not rerun with attempt 2 beyond the operating points above.
