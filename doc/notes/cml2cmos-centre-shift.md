# Trim moved the pulse centre

- Seen: with input inverters of 1.5 um NMOS and 5.5 um PMOS and a 7 um PMOS in the first driver stage, the pulse centre moved by 1.28 ps from code 0 to code 63, linearly with the code.
- Cause: the trim current shifts the crossing of pb at the first driver's threshold, and pb rose and fell there at different rates, so the rising and falling edges of clk0 moved by different amounts.
- Fix: a stronger pull-down on pb (2.4 um NMOS in both input inverters) and a weaker first-driver PMOS (4 um) even out the two shifts. The input PMOS (3.5 um) and the output PMOS (18 um) then bring code 32 back near 50 %. The centre now moves by -0.06 ps over the whole range (runs/cml2cmos.tt.md).
- Later: the present converter trims the DC level of its MIM-coupled gates instead of injecting current into pb, and its centre is held by the opposite shift on ga (cml2cmos-trim-centre.md). runs/cml2cmos.tt.md is the first converter's record.
