# Up current falls at 1.15 V at the slow corner

- Seen: at the slow corner the up current at code 3 fell from 233.0 uA at out = 0.85 V to 225.3 uA at 1.15 V, while down stayed at 233.6 uA, a mismatch of 3.6 %. Code 2 came to 2.4 % (`--corner slow`, schematic, the earlier runs/cp.tt.md).
- Cause: at 1.71 V the self-cascode top of the up source runs out of drain-source voltage. In a scratch operating point at code 3 and slow, out = 1.15 V left 0.45 V between vdd and up_common. The bottom device took 0.25 V and the top 0.20 V against a saturation voltage of 0.25 V, because the source ran at 0.94 V of gate drive.
- Fix: the up source, the diode and the copy are twice as wide (20 fingers of 4.8 um in the source, two in the diode and the copy), which brings the gate drive at slow to 0.78 V. In the same operating point the top now has 0.25 V across it against 0.18 V of saturation voltage. The diode and copy went from 0.8 % to 1.3 % narrow to centre up against down over the window at all three corners.

## Result

| Corner | mismatch_max_pct before | after |
|---|---|---|
| tt | 1.49 | 1.01 |
| slow | 3.59 | 1.24 |
| fast | 0.89 | 1.30 |

From runs/cp.{tt,slow,fast}.txt (schematic). The code currents at tt are 155, 204, 252 and 300 uA at 0.85 V. Fast gets a little worse because the centring is now a compromise between slow, where up falls at the top of the window, and fast, where up sits above down at its bottom.

Scratch DC sweeps (schematic) were run before this choice:

- L = 0.5 um for the bottom or for both devices, same widths: worst 2.4 % and 4.2 % at slow. A shorter top loses output resistance, and a shorter bottom moves the centring.
- Three times the width: worst 1.58 % at slow, no better than twice, for half as much gate area again.
- Twice the width with a top five, six or eight times the bottom: 1.31 to 1.36 % at the worst corner, against 1.30 % with four times, so the ratio stayed at four.
- 24 um up switches: 0.1 to 0.4 % better at slow, not taken, because the switch gates load the detector's up drivers.

## Side effects

- The wider top puts more capacitance on up_common. In the cp bench's locked pulse pair, where up rises as upb falls and both up switches are off for a few tens of ps at each edge, the charge at 0.85 V and tt went from -0.69 to -2.2 fC, because the charge stored on up_common during the gap no longer returns to out within the 100 ps pulse. The detector drives upb 15 to 20 ps ahead of up at every corner (skew_up_set_ps in runs/pfd.*.txt), so there is no gap in the loop. With the detector the static offset at 0.55, 0.85 and 1.15 V went from -3.9, 1.8 and 3.1 ps to -4.2, 2.0 and 3.2 ps at tt, and from -5.1, 0.3 and 5.5 ps to -4.8, 1.5 and 3.8 ps at slow (runs/pfd.tt.txt, runs/pfd.slow.txt).
- pbias carries about twice the gate capacitance, so the pump takes longer to settle after en rises. In a scratch transient at slow and code 2, the up current reached 99 % of its final value 118 ns after en, against 79 ns before.
- The leakage into out with en = 0 and up asserted rose from 5.9 to 11.6 nA at slow.
