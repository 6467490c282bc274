# QVCO: start sense from kicked starts

We kicked the committed netlists at tt with current pulses into both tanks (I ahead, Q ahead by a quarter period, and in phase) at bands 0, 8 and 15, vctrl = 0.85 V, with the bias block and both cml_buf loads. This was a scratch run outside the project benches.

| Band | I ahead | Q ahead | In phase |
|---|---|---|---|
| 0 | 90.07 | 90.07 | 90.06 |
| 8 | 90.03 | 90.04 | 90.04 |
| 15 | 90.00 | 90.00 | 90.01 |

The table gives the delay from the rising crossing of ip - in to that of qp - qn at 19 ns, in degrees. Every start ended with I ahead, and all had settled within 3 ns. The vco bench's iq_phase_deg (band 8, started from the I tank only) read 90.03 at tt, 90.04 at slow and 90.03 at fast. Kicked starts at slow and fast were not run.

The core has changed since (0.7 nH tail coils, a 14 um pair and 10 um directivity devices). Kicked starts of the present core at three corners, with Q ahead and of several sizes, are in runs/qvco_quadrature.md.
