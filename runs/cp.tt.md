# cp at tt, slow and fast

Command: `build/venv/bin/python tools/bench.py signoff/donq.toml cp CORNER`, which runs `signoff sim signoff/donq.toml cp --corner CORNER`, from /work/main on 2026-12-21. The raw figures of each corner are in runs/cp.tt.txt, runs/cp.slow.txt and runs/cp.fast.txt.

Every figure below comes from the schematic (netlists/cp.spice), with no layout.

| Corner | Wall (s) | ngspice analysis (s) | ngspice elapsed (s) | Process user CPU (s) |
|---|---|---|---|---|
| tt | 39 | 37.3 | 38.0 | 31.3 |
| slow | 39 | 37.6 | 38.2 | 32.2 |
| fast | 39 | 38.1 | 38.5 | 36.0 |

The machine was shared with other runs. The previous bench took 61.7 s wall and 59.1 s of analysis at tt.

## Devices

| MOSFETs | Varactors | MIM | Resistors | Wire capacitors |
|---|---|---|---|---|
| 29 | 0 | 1 | 0 | 0 |

## Setup

The reference is ibias_cp of the bias block. up, upb, dn and dnb each come through a sky130_fd_sc_hd__inv_2 and a sky130_fd_sc_hd__inv_4. out is held by a voltage source so that its current and charge can be read. Currents are DC, with one side steered to out, in one sweep of out from 0.40 to 1.30 V in 50 mV steps for each state. The mismatch is (up - dn) over their mean, and its worst is taken over the 13 points from 0.55 to 1.15 V.

## Currents at tt

| Code | out (V) | up (uA) | dn (uA) |
|---|---|---|---|
| 0 | 0.40 | 155.9 | 154.0 |
| 0 | 0.55 | 155.7 | 154.6 |
| 0 | 0.85 | 155.5 | 155.5 |
| 0 | 1.15 | 154.5 | 155.8 |
| 0 | 1.30 | 153.4 | 155.8 |
| 1 | 0.40 | 204.5 | 201.7 |
| 1 | 0.55 | 204.3 | 202.6 |
| 1 | 0.85 | 204.0 | 203.7 |
| 1 | 1.15 | 202.8 | 204.0 |
| 1 | 1.30 | 201.1 | 204.0 |
| 2 | 0.40 | 253.1 | 249.4 |
| 2 | 0.55 | 252.9 | 250.5 |
| 2 | 0.85 | 252.5 | 251.8 |
| 2 | 1.15 | 251.0 | 252.1 |
| 2 | 1.30 | 248.3 | 252.2 |
| 3 | 0.40 | 301.3 | 296.6 |
| 3 | 0.55 | 301.1 | 298.0 |
| 3 | 0.85 | 300.6 | 299.5 |
| 3 | 1.15 | 298.6 | 299.9 |
| 3 | 1.30 | 294.2 | 299.9 |

## Match and other figures

| Figure | tt | slow | fast |
|---|---|---|---|
| mismatch_c0_pct | 0.79 | 1.24 | 1.17 |
| mismatch_c1_pct | 0.85 | 1.03 | 1.23 |
| mismatch_c2_pct | 0.94 | 0.99 | 1.27 |
| mismatch_c3_pct | 1.01 | 1.14 | 1.30 |
| mismatch_max_pct | 1.01 | 1.24 | 1.30 |
| up and dn at code 3, 1.15 V (uA) | 298.6, 299.9 | 234.2, 236.8 | 380.0, 380.1 |
| cp_power_uw (code 2, idle at 0.85 V) | 636 | 481 | 841 |
| off_up_na, off_dn_na (en = 0) | 0.19, -0.07 | 11.6, -2.3 | 0.008, 0.002 |

The code currents follow the bias reference, which is a voltage over res_high_po, so they fall at slow (res high) and rise at fast, as the filter resistor does.

## Locked pulse pair

Up and down pulses of 100 ps repeat every 10 ns at code 2, and the charge into out over the second period is integrated. The offset is that charge over 250 uA.

| out (V) | tt charge (fC) | tt offset (ps) | slow offset (ps) | fast offset (ps) |
|---|---|---|---|---|
| 0.55 | -0.88 | -3.5 | -10.5 | 2.4 |
| 0.85 | -2.21 | -8.9 | -1.8 | -5.2 |
| 1.15 | -1.41 | -5.6 | 11.8 | -10.2 |

In this bench up rises as upb falls, so both up switches are off for a few tens of ps at each edge, and the wider up source since this change makes the result larger than before (doc/notes/cp-slow-up-headroom.md). The detector drives upb 15 to 20 ps ahead of up and avoids that gap. The static offset with the detector's own outputs is read in benches/pfd.sp (runs/pfd.tt.md): -4.2, 2.0 and 3.2 ps at tt, -4.8, 1.5 and 3.8 ps at slow and -3.5, 3.1 and 4.8 ps at fast, at 0.55, 0.85 and 1.15 V.
