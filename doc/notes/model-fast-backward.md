# Bands that tuned backward at fast

- Seen: at fast (ff, 1.89 V, -40 C), on the oscillator netlists of the first loop, the model bench found bands 7 to 12 falling over 0.55 to 0.65 V, band 7 from 3.1946 to 3.1799 GHz (-146.7 MHz/V), at frequencies a reference of 95.3 to 100 MHz can ask for. A loop has no bandwidth at such a lock point, so the bench printed none for those bands and failed.
- In the loop bench, band 9 held 3.12 GHz at 0.711 V in the fitted table, on a segment of only 31 MHz/V just above the falling one. The settling run from a 0.3 ns error crossed zero after about 36 cycles and then followed the loop's slow tail down to -38 ps, where it still was after 79 cycles, so it held no cycle.
- Cause: the oscillator, not the loop. Twice the oscillation frequency crossed the tail pair's odd-mode resonance inside the window at fast, which pulled the frequency down at the low end of vctrl (the first design review's case 19).
- Fix: in the oscillator, which was retuned with its tail resonance moved clear of twice the output frequency. On the final netlists every band measured at fast (10 to 15) rises over the window, with local Kvco of 60.5 to 93.5 MHz/V at the acceptable lock points, and the model bench gives 1.85 to 2.88 MHz and 1.34 dB at most (runs/model.fast.txt). The loop bench's settling run at fast then met the slow tail of the 150 uA pump, which is a separate matter (loopbench-settle-tail.md). Nothing changed in the benches for this fault.
