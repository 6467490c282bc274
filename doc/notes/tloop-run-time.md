# All-transistor loop is slow to simulate

The tloop deck holds every analog block as transistors, about 700 kit devices once the serializer loads, the four duty detectors with their comparators, the monitor and the iq flop are counted, twice the 350 planned. At 50 steps a VCO cycle each step takes about four Newton iterations, and a simulated nanosecond costs 3.1 s alone on this machine (1917 s of analysis for 622 ns, runs/tloop.tt.md) and 4 to 5 s while the three vco bench corners run beside it.

We shortened the lock run to 0.6 us, which leaves about 36 held cycles after a 230 ns settle. Device bypass saved 14 % in a 25 ns comparison, but with the 160 uA tap ladder it made the operating point fail (singular matrix at a varactor node, then a cosh overflow), so the deck runs without it. The run time is recorded in runs/tloop.tt.md.

## With the final oscillator and buffers

The deck now counts 875 kit devices (tools/devices.py). The run of 22 ns and 600 ns took 827 s of CPU (13.8 min) with other simulations beside it, about 1.3 s a simulated nanosecond, against 1917 s before. Of the 58 reference cycles, 34 are held. A run of 570 ns held 31, one above the row, so the lock run stays at 0.6 us, which leaves four cycles of margin (tloop-preset.md, runs/tloop.tt.md). We did not separate which change made the simulation faster.
