# Preset vctrl off the loop's own lock point

With the taps fixed, the all-transistor loop started at vctrl = 0.955 V settled from 300 ps to 100 ps in 190 ns and then crept down by only 50 ps in the next 400 ns (51 ps at 583 ns), so no cycle counted as held. vctrl sat flat near 1.015 V the whole time.

The preset came from the vco bench, which reads each point 6 to 10 ns after its start, before the varactor taps have settled. In the loop, band 6 needs about 1.008 V for 32 x 97.5 MHz, so the start was a 5 MHz frequency step as well as the 0.3 ns phase step. The filter zero sits at 199 kHz, and the charge that step left on C1 decays with a closed-loop pole near it, about 0.6 us.

The deck then preset vctrl and the filter's zero node to 1.008 V, the lock point read from that run. The vco bench now reads settled points, and the preset is taken from its table with a correction for the loop's time step (tloop-preset.md).
