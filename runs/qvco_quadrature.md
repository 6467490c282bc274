# Oscillator quadrature with a tank offset, and kicked starts

Scratch runs of 2026-12-21 on copies of the final netlists (qvco_core, qvco_coils, qvco_bias, qvco, bias and cml_buf from netlists/), with the bias block and both cml_buf loads as in the vco bench. The decks were written by build/work/vcofin/quad.py, offs.py and kicks2.py and run by ngspice directly with the corner's model includes, not through signoff. Every figure comes from the schematic. Each run lasts 30 ns at vctrl = 0.85 V with a 2.7 ps maximum step, and the phase is the mean delay from the rising crossing of ip - in to that of qp - qn, in degrees of the period.

## Tank capacitance

Adding 10 fF to all four tank nodes at tt moved band 0 from 3.4393 to 3.4093 GHz and band 15 from 2.8928 to 2.8741 GHz, which gives an effective node capacitance of 566 fF and 764 fF. The offsets below are 0.2 % of those, 1.13 fF at band 0 and 1.53 fF at band 15, put on both nodes of one tank. The directivity devices make the frequency less sensitive to the tank, so the effective capacitance is the larger estimate and the offset errs high.

## Offset between the tanks

Phase read over 20 to 30 ns. In every case it had settled to within 0.01 degrees by 15 ns.

| Corner | Band | Q tank larger | I tank larger | Worst error |
|---|---|---|---|---|
| tt | 0 | 90.34 | 89.80 | 0.34 |
| tt | 15 | 90.28 | 89.72 | 0.28 |
| slow | 0 | 90.38 | 89.78 | 0.38 |
| slow | 15 | 90.10 | 89.91 | 0.10 |
| fast | 0 | 90.23 | 89.86 | 0.23 |
| fast | 15 | 90.22 | 89.78 | 0.22 |

The core's budget is 1.5 degrees with the 0.2 % offset, and the worst case is 0.38 degrees at slow band 0. With no offset the same runs read 90.07 (band 0) and 90.00 (band 15) at tt.

## Tank common mode and swing

Read from the runs with the Q tank larger, over 20 to 30 ns.

| Corner | Band | Mean of ip and in | Peak differential swing |
|---|---|---|---|
| tt | 0 | 0.694 V | 1.34 V |
| tt | 15 | 0.679 V | 1.12 V |
| slow | 0 | 0.692 V | 1.13 V |
| slow | 15 | 0.731 V | 0.78 V |
| fast | 0 | 0.727 V | 1.52 V |
| fast | 15 | 0.685 V | 1.36 V |

## Kicked starts with Q ahead

Each start kicks qp with a triangular current pulse of 100 ps and kicks ip 75 ps later, so Q leads by close to a quarter period. The peak current sets the size: 20 uA, 200 uA, 400 uA and 1 mA put about 2, 15, 30 and 80 mV on the tank node. The table gives the phase over 25 to 30 ns (90 is I ahead, 270 is Q ahead).

| Corner | Band | 20 uA | 200 uA | 400 uA | 1 mA |
|---|---|---|---|---|---|
| tt | 0 | 90.07 | 90.07 | 90.07 | 90.07 |
| tt | 15 | 90.00 | 90.00 | 90.00 | 90.00 |
| slow | 0 | 90.08 | 90.08 | 90.08 | 90.08 |
| slow | 15 | 90.00 | 90.00 | 90.00 | 90.00 |
| fast | 0 | 90.04 | 90.04 | 90.04 | 90.04 |
| fast | 15 | 90.00 | 90.00 | 90.00 | 90.00 |

Every start ended I ahead. At tt and slow the first cycles after the kicks read 230 to 345 degrees, and the order stayed within 10 degrees of 90 from 1.8 to 5.3 ns at tt and from 3.4 to 11.2 ns at slow. The slowest was slow band 0 from 1 mA. At fast the oscillation grows from the operating point within a nanosecond, the first cycles read only 190 to 230 degrees, and the order stayed within 10 degrees of 90 from 0.9 to 2.4 ns, so the fast rows show less about a Q-ahead state than the others.

The first-cut core (2.5 nH tail coils, 8 um directivity devices beside a 24 um pair), kicked the same way, ended Q ahead at tt band 15 from 1 mA, at slow band 0 from 1 mA and at slow band 15 from 200 uA and 1 mA. A candidate with the 0.7 nH tail and 12 um directivity devices beside the 24 um pair still ended Q ahead at slow from 1 mA in bands 0 and 15. A state that survives runs about 12 % low. The iq bench's 0.5 V Q-ahead kick still leaves the final core Q ahead until the sequencer's restart (runs/iq.{tt,slow,fast}.txt).
