# vctrl kick as the oscillator starts

- Seen: in the whole IP at tt, band 6, pump disabled, vctrl preset to 1.013 V, vctrl rose to 1.064 V within 10 ns of the start and fell back over the next 40 ns (1.052 V at 22 ns, 1.038 V at 33 ns). The VCO ran 6.4 MHz above its settled frequency at 12 ns and 1.9 MHz above at 44 ns.
- Cause: as the tank swing grows, the varactors' mean charge changes and about 50 fC moves onto vctrl's 1 pF, which then drains into C1 through R with a time constant near 20 ns. The staircase of the fit starts its first dwell the same way but reads the bands only after 12 ns, with vctrl held by a source.
- Effect: the locked transistor run starts about 2 MHz fast, so its phase error drifts to about -14 ps over four cycles before the pump pulls it back. The shrink and agreement figures come from the difference of two runs that share this start, so it cancels in them. The preset still has to be read as the lock point's, not as the start's.
- Open: a start with the tanks already swinging would remove it. ngspice can set node voltages but not a running oscillation, so the runs keep it.
