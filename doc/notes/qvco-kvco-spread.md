# Local Kvco spread wider than 2:1

The sectioned varactors were meant to keep local Kvco within 2:1 over 0.55 to 1.15 V and within 55 to 120 MHz/V at every lock point. In the first cut the vco bench gave 32.9 to 126.9 MHz/V at tt over all bands and 3.4:1 in band 2, and bands 1 to 4 had no pump code that kept the bandwidth within 1.5 to 4.5 MHz.

## Causes

- The tail resonance near twice the output frequency pulled the frequency against the varactors and flattened the low end of bands 1 to 5 (qvco-tail-resonance.md).
- The large tank swing smears each section's C-V curve over about 1 V, so the sum of the three sections forms one broad bell of Kvco against vctrl. That bell sits near 0.7 V at slow and near 1.2 V at fast, because the varactor's transition moves with temperature and the taps follow vdd. Moving the taps moves the bell at every corner alike.
- At equal frequency the varactor swings about 40 % more capacitance at fast than at slow, so Kvco at fast ran 1.5 to 2 times that at slow.

## Fix

- The sections sit on taps 0.5 V apart (0.45, 0.95 and 1.45 V), not 0.3 V, which widens the bell so that the window stays on its flat part at every corner.
- Each varactor (7.3/0.18, 8 fingers, 37 to 106 fF) couples to the tank through 64 fF, less than its own capacitance. The series pair gains less from the varactor where the varactor is large, which is at fast, and where the coupling capacitor is small, which is also at fast (MIM low). That evens out the corners: at equal frequency the local Kvco at slow and at fast came within about 10 % of each other in scratch runs. A larger varactor behind the same coupling capacitor gains nothing, because the series pair saturates at the coupling capacitance.
- The tail resonance moved to 12 GHz.

## Result

At every lock point (vctrl 0.55 to 1.15 V and 3.0496 to 3.20 GHz) the local Kvco is 68.6 to 94.0 MHz/V at tt, 86.3 to 108.1 MHz/V at slow and 62.2 to 93.2 MHz/V at fast, and over the whole window it stays within 1.24:1 inside every band at tt and slow and within 1.53:1 at fast (runs/vco.{tt,slow,fast}.md). Above 120 MHz/V it appears only at fast in band 0, which runs above 3.6 GHz there and holds no lock point. Through the loop equations, with the pump's charge slope of 1.47 times nominal, pump code 0 in every PUMP field keeps the bandwidth between 1.77 and 3.21 MHz and the peaking at 0.91 dB or less at every lock point of the three corners (runs/loop_table.{tt,slow,fast}.txt). That is the PUMP register's reset value, with 18 % of margin to the nearer bandwidth edge (1.77 MHz at fast, band 14). The tool's own search prints code 1 for bands 12 to 15, which raises that margin to 25 %, but code 0 already holds every row.

The varactor wells now load vctrl with 675 fF at 0.85 V (930 fF at 0.4 V), against 126 fF in the first cut. These figures come from a scratch AC run at rest of an earlier candidate and were not repeated on the final netlists. With the filter's drawn C2 unchanged the total C2 comes near 1.5 pF in place of the planned 0.9 pF. At 1.5 pF and code 0 the loop equations give 1.88 to 3.36 MHz, 0.99 dB of peaking or less and 63 degrees or more of phase margin over 62 to 108 MHz/V, so the plan's figures still hold. The loop table uses the planned 0.9 pF.
