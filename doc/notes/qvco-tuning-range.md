# Top band short of the window at slow

- Seen: at slow the top band reached 3.207 GHz at 1.3 V and, scaled from tt, about 3.20 GHz at 1.15 V. A 100 MHz reference would then lock above the window that the logic accepts, with no band above to step to, and the drawn core's wiring will lower every band by one to three percent.
- Cause: the bank and fixed capacitance were sized for coverage over the whole 0.4 to 1.3 V range at tt, with no allowance for the window or for extraction.
- Fix: the range is now set by the two window edges, 3.30 GHz or more at slow for the top band at 1.15 V and 3.0496 GHz or less at fast for the bottom band at 0.55 V, each with 20 to 30 MHz to spare. The bank grew to an LSB of 18.8 fF and an MSB of 134 fF per side, the fixed capacitor across each tank is 132 fF, and the varactors moved (qvco-kvco-spread.md). The top band reaches 3.331 GHz at 1.15 V at slow, and the bottom band 3.028 GHz at 0.55 V at fast (runs/vco.slow.md, runs/vco.fast.md).
- The binary bank was not binary in effect. With binary capacitor areas, a least-squares fit of 1/f² over the 16 codes gave the bit weights 1, 2.08, 4.18 and 8.36 at tt, because the LSB loses a larger share to its edges and its switch. The LSB capacitor now has 5 % more area than the binary value. On the final netlists the same fit at 0.85 V gives 1, 1.96, 3.96 and 7.96 at tt, 1, 1.92, 3.81 and 7.57 at slow and 1, 2.00, 4.13 and 8.38 at fast. The spread between corners comes from the switches and is left.
- Band overlap over 0.4 to 1.3 V is now 0.44 to 0.47 of the narrower band, and inside the window 0.16 to 0.23 (runs/vco.{tt,slow,fast}.md).
