# tloop's operating point after the keeper change

- Seen: in the CI run of commit b5ac3c5, tloop's first operating point failed source stepping ("singular matrix" at a varactor node of the extracted core) and ngspice fell back to its transient operating point. The run was still going at 38 minutes against the 45-minute guard, where it took 20 to 28 minutes before.
- Cause: the deck allowed source stepping only (gminsteps = 0, kept from the vco bench, where gmin stepping once settled on a false state between runs). The divider keepers at L = 2 um and the detector keepers at L = 4 um, lengthened for the ss and -40 C crossing, were enough to make source stepping fail. With either change undone on a scratch copy of the deck, source stepping completed.
- Fix: gmin stepping is allowed again in tloop. On a scratch copy of the CI deck, dynamic gmin stepping completed in 6.4 s and gave the same tank, vctrl and fb_clk voltages as source stepping on the old detector, with 0.18 mA less supply current from the detector's weaker keeper. The second transient's operating point, after the reset, also converged by gmin stepping.
- Withdrawn: the keepers went back to their old lengths after the model's filter deck hung under the pump_mirror fault at fast in the same CI run (crossing-div8_static.md), so tloop is back to source stepping alone, with which it passed before.
- Found later: source stepping alone is a coin flip on this deck. On the netlists of a184edc it hung with the divider's keepers 0.43 um wide in place of 0.42, and with the clocked keepers of the divider's mend it hung with the output NMOS at 3.05 um in place of 3 or the keepers 1.05 um long (crossing-div8_static.md). Every change that a block needs could land on the wrong side.
- Fix, again: tloop allows gmin stepping ahead of source stepping. With it, the first operating point of each of those variants, of the present netlists and of the mended divider and detector together converged by dynamic gmin stepping in 5.7 to 7.5 s (scratch checks of tloop's first operating point at tt, outside the repository), with the same vctrl, tank and supply current where source stepping also converged. tloop's whole run on the mended netlists is in the next CI.
