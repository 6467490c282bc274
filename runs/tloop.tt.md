# tloop at tt

Command: `make loop CORNER=tt` (tools/bench.py, which runs `signoff sim signoff/donq.toml tloop --corner tt` and the post script benches/lock_post.py), from /work/main on 2026-12-21. Figures in runs/tloop.tt.txt. Every figure comes from the schematic.

## Run

| Item | Value |
|---|---|
| Wall time | 2008 s (33 min 28 s), the only simulation on the machine; 30 min 23 s (1733 s of analysis) in CI's signoff run, the first 18 min beside the three vco corners, with the same figures (runs/signoff.ci.txt) |
| ngspice analysis time | 1917 s, for a 22 ns first pass and the 600 ns lock run |
| Time step | trap, 6 ps maximum, 0.1 ps first step |
| Kit devices | 705: 527 MOSFETs (standard-cell loads counted by their transistors), 12 varactors, 59 MIM capacitors, 107 res_high_po |
| Other elements | 25 in the coil pi models, 16 estimated wire capacitors, 6 in the bench (reference source, 50 ohm, pad, four 40 fF loads) |

The deck holds every analog block as transistors through netlists/donq.spice, with the serializer loads of three clkinv_2 and 40 fF on each phase. It is twice the 350 devices planned, and the run takes longer than the 30 minutes planned. Counted by tools/devices.py.

## Start

Band 6 (b1 = b2 = vdd), pump code 2, vctrl and the filter's zero node at 1.008 V, the oscillator from a 20 mV imbalance on the I tank, rstb released at 4 ns. A first pass of 22 ns finds the first feedback edge (9.26 ns), and the reference (97.5 MHz, 50 ohm, 200 ps edges, 1 pF pad) is moved so that its first edge reaches the detector 0.3 ns ahead of it.

## Figures

| Figure | Value |
|---|---|
| hold_cycles (lock_tt, at least 30) | 41 |
| ref_cycles measured | 58 |
| initial_error_ps | 299.9 |
| settle_ns, first edge to the first held cycle | 174.4 |
| held_error_ps, mean over the held cycles | 2.39 |
| vctrl_final_v | 1.016 |
| power_mw, supply over the last five reference cycles | 24.26 |
| iq_lead_final | 1 (I ahead) |

A cycle is held when its error at the detector pins is within 25 ps and vctrl, sampled 100 ps before the reference edge, moved less than 2 mV since the cycle before. The lock transient is plotted in doc/lock_transient.png (tools/plots.py).

## Earlier runs

| Run | Change | Result | Note |
|---|---|---|---|
| 1 | scratch copy, tank kicked to 1.6 and 0.6 V at the start | 2.76 GHz with Q ahead, vctrl to the rail, no lock | doc/notes/qvco-strong-kick-q-ahead.md |
| 2 | 20 mV start, old 20 uA tap ladder | frequency lock, phase error stuck near 170 ps | doc/notes/bias-tap-recovery.md |
| 3 | 160 uA ladder, device bypass on | operating point failed | doc/notes/tloop-run-time.md |
| 4 | bypass off, vctrl preset 0.955 V | error 300 ps to 51 ps in 583 ns, 0 cycles held | doc/notes/tloop-preset-tail.md |
| 5 | vctrl preset 1.008 V | 41 cycles held, this record | |
