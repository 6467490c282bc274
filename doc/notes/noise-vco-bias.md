# VCO noise from the bias chain

- Seen: the jitter estimate at tt gives 0.74 ps for the VCO against its 0.35 ps allocation (runs/noise.tt.txt). The free-running phase noise is -96.7 dBc/Hz at 1 MHz and still falls about 25 dB a decade at 10 MHz. Split by cell, the bias block makes 0.71 ps, qvco_core 0.13 ps, qvco_bias 0.12 ps and qvco_coils 0.11 ps.
- Cause: the 25 µA reference of the bias block (xndiode, then xoutvco and xcopy) reaches the tank centre taps through two mirrors, 4 times and then 25 times on each side, so its noise enters the tanks 200 times larger. The oscillator frequency moves with the tail current. 100 µA of DC into ti moved it by -1.84 MHz in a scratch run, which agrees with the mean of the ti ISF. Flicker noise of the reference converts through that pushing near the carrier, and its thermal noise does so out to tens of MHz, because the mirrors pass it well beyond the loop bandwidth (the bias block still makes 45 % of the VCO's phase drift at 40 MHz).
- Fix: open. A low-pass on the qvco_bias mirror gate (res_high_po into the gate of xouti and xoutq, against the large gate capacitance of those two devices or an added MIM) would remove most of it, as would a larger reference current with a smaller mirror ratio. Either belongs to the bias and oscillator blocks, and the budget must be run again after the change.
- Later: after the oscillator retune and the bias block's change (the reference loop takes its 0.85 V from a divider of its own, doc/notes/bias-tap-recovery.md), `make noise` gives 0.191 ps for the VCO and 0.080 ps of it from the bias block, with 0.317 ps in all (runs/noise.tt.txt). The low-pass on the qvco_bias mirror gate was not added. We did not run the budget with each change alone, so the share of each in the drop is not known.
