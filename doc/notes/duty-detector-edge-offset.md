# Detector reads the mean of the phase, not its crossing duty

- Seen: in scratch runs of the duty deck at tt and slow with a 0.87 V sinusoidal tank (seeds 1 and 2), where the trim stayed in range, every trimmed phase landed above 50 %, at 50.13 to 51.39 %, and one phase in each of two runs passed 51 %.
- Cause: two offsets add. The RC average settles to the mean of the phase, and with the converter's own edges the mean sits 0.62 % of duty below the duty at the vdd/2 crossings at tt and code 32 (0.64 % at 1 ps steps, so not the time step). The trim therefore stops about 0.6 % high. On top of it the comparator's offset is larger than planned: one strongarm of seed 1 read avg 9.4 mV above mid as below (0.5 % of duty), against the 2 mV sigma of the design. The midpoint divider added -0.16 % in seed 1.
- Fix, systematic part: duty_det's midpoint divider sits at 0.4957 of vdd, 0.43 % below half (duty_det-design.md). The SAR result is the largest code whose duty reads below 50 %, so the decision should fall half a trim step above 50 %. With the converters' own edges the duty bench reads edge_offset_pct of -0.59 to -0.52 % at tt, -0.53 to -0.45 % at slow and -0.62 to -0.53 % at fast, so the decision falls at a crossing duty of about 50.13 % at tt, 50.07 % at slow and 50.15 % at fast (mean over the phases), against half steps of 0.10, 0.20 and 0.07 %. The cml2cmos bench reads -0.56, -0.59 and -0.60 % for clk0 alone (runs/cml2cmos.{tt,slow,fast}.txt).
- Fix, comparator: the strongarm's input pair went to 24/0.75 um and its regenerative pairs to 3/0.3 um (strongarm-offset.md). Over the eight fixed seeds at tt its offset at 0.9 V is -2.79 to +1.62 mV with a sigma of 1.60 mV, and the mean plus and minus three sigma is -4.93 to +4.66 mV against the 6.3 mV (0.35 % of duty) kept for the detector (runs/strongarm.tt.txt).
- Run: with both in place the trimmed phases of the duty bench lie at 49.64 to 50.64 % at tt (mean 49.97 %), 49.35 to 50.47 % at slow (mean 49.80 %) and 49.71 to 50.62 % at fast (mean 50.03 %), eight seeds each (runs/duty.{tt,slow,fast}.txt, schematic).
