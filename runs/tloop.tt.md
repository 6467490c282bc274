# tloop at tt

## Extracted core, CI run of commit f26486b (2026-12-21)

tloop in the CI run of f26486b (`.ci/run` on a clean clone, signoff run signoff/donq.toml), with qvco_core as its merged extraction and every other block as schematic: 96.0 MHz reference, band 8, pump code 2, preset 0.917 V. ngspice elapsed time 1651.8 s, one thread. Figures, extracted: hold_cycles 58 of 95 reference cycles, initial_error_ps 299.90, held_error_ps -12.20, settle_ns 385.4, vctrl_final_v 0.9119 (5 mV from the preset), power_mw 25.96, iq_lead_final 1. The sections below are the schematic runs before extraction.

Command, run from /work/main on 2026-12-21 through a scratch configuration that lists the project's cells and the tloop bench with its post script unchanged:

    signoff sim build/work/coord/coord.toml tloop --corner tt

signoff runs the deck and then benches/lock_post.py on tloop.raw. Figures in runs/tloop.tt.txt. Every figure comes from the schematic.

## Run

| Item | Value |
|---|---|
| Wall time | 19 min 45 s, on the 8-core machine shared with other simulations |
| CPU time | 1187 s (19.8 min) user and system for signoff, ngspice and the post script; ngspice printed 1153 s of analysis time |
| Simulated time | a 22 ns first pass and the 1.0 us lock run |
| Time step | trap, 6 ps maximum (98.8 % of the steps after 100 ns are 6 ps), 0.1 ps first step |
| Kit devices | 875: 558 MOSFETs (standard-cell loads counted by their transistors), 12 varactors, 76 MIM capacitors, 229 res_high_po |
| Other elements | 25 in the coil pi models, 16 estimated wire capacitors, 6 in the bench (reference source, 50 ohm, pad, four 40 fF loads) |

The deck holds every analog block as transistors through netlists/donq.spice, with the serializer loads of three clkinv_2 and 40 fF on each phase. Devices counted by tools/devices.py.

## Start

Band 8 (b3 = vdd), pump code 0 (the PUMP reset value), vctrl and the filter's zero node at 1.042 V, the oscillator from a 20 mV imbalance on the I tank, rstb released at 4 ns. The band and vctrl come from runs/vco.tt.txt with the time-step correction (doc/notes/tloop-preset.md). A first pass of 22 ns finds the first feedback edge (9.56 ns), and the reference (97.5 MHz, 50 ohm, 200 ps edges, 1 pF pad) is moved so that its first edge reaches the detector 0.3 ns ahead of it.

## Figures

| Figure | Value |
|---|---|
| hold_cycles (lock_tt, at least 30) | 72 |
| ref_cycles measured | 97 |
| initial_error_ps | 299.92 |
| settle_ns, first edge to the first held cycle | 256.4 |
| held_error_ps, mean over the held cycles | -5.9 |
| vctrl_final_v | 1.048 |
| first_fb_ns | 9.56 |
| power_mw, supply over the last five reference cycles | 25.82 |
| iq_lead_final | 1 (I ahead) |

A cycle is held when its error at the detector pins is within 25 ps and vctrl, sampled 100 ps before the reference edge, moved less than 2 mV since the cycle before. In run 7 at code 2, vctrl averaged 1.0488 V over its last five reference cycles, 6.8 mV above the preset, which is 0.51 MHz at the 75 MHz/V of band 8 there; this run ends at 1.048 V. doc/lock_transient.png is drawn from this run.

## Earlier runs

| Run | Change | Result | Note |
|---|---|---|---|
| 1 | scratch copy, tank kicked to 1.6 and 0.6 V at the start | 2.76 GHz with Q ahead, vctrl to the rail, no lock | doc/notes/qvco-strong-kick-q-ahead.md |
| 2 | 20 mV start, old 20 uA tap ladder | frequency lock, phase error stuck near 170 ps | doc/notes/bias-tap-recovery.md |
| 3 | 160 uA ladder, device bypass on | operating point failed | doc/notes/tloop-run-time.md |
| 4 | bypass off, band 6, vctrl preset 0.955 V | error 300 ps to 51 ps in 583 ns, 0 cycles held | doc/notes/tloop-preset-tail.md |
| 5 | band 6, vctrl preset 1.008 V, first-cut oscillator | 41 cycles held in 0.6 us, 1917 s of analysis | doc/notes/tloop-run-time.md |
| 6 | final oscillator and buffers, band 8 at 1.042 V, lock run of 570 ns | 31 cycles held, settle 246.2 ns, 817 s of CPU | doc/notes/tloop-preset.md |
| 7 | the same with the lock run at 600 ns, pump code 2 | 34 cycles held, settle 246.2 ns, 827 s of CPU | doc/notes/tloop-preset.md |
| 8 | pump code 0, the PUMP reset value, lock run of 1.0 us | 72 cycles held, this record | doc/notes/loopbench-settle-tail.md |
