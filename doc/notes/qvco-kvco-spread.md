# Local Kvco spread wider than 2:1

The sectioned varactors were meant to keep local Kvco within 2:1 over 0.55 to 1.15 V and within 55 to 120 MHz/V at every lock point. At tt the vco bench gives 32.9 to 126.9 MHz/V over all bands, and 3.4:1 in band 2 (runs/vco.tt.txt). The least values sit in bands 2 and 3 at the low end of the window, where the lowest section has already swung and the next has not started.

Put through the loop equations with the pump codes of runs/cp.tt.md, bands 1 to 4 have no pump code that keeps the bandwidth within 1.5 to 4.5 MHz at both ends of the window (runs/loop_table.tt.txt, from tools/loop_table.py). Band 2 at 32.9 MHz/V gives 1.08 MHz at code 2, and band 0 at 126.9 MHz/V gives 4.41 MHz.

Not fixed yet. The section taps or the ratio of section sizes need to move so that the sections overlap more, and the rows loop_bw and loop_peaking stay pending until the model bench judges them at the real lock points.
