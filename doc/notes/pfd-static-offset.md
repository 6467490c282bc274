# Static phase offset of 36 ps with the transistor pump

- Seen: in the loop, the transistor detector and pump locked with ref about 36 ps ahead of fb_clk at the detector pins. With both inputs through refbuf at zero error and out held at 0.85 V, one cycle delivered -16.3 fC. Probes on the two output switches gave 12.6 fC from the up switch and -28.9 fC from the down switch, so the up current reached out for only about half of the reset pulse (scratch run, schematic, tt).
- Cause: upb was a transmission-gate copy of the node that drives the up inverter, so its slow edge (about 150 ps into the 16 um switch gate) started with that node and ahead of up. The PMOS output switch only conducts while upb is well below its source at 1.2 to 1.35 V. It turned on about 10 ps after the down switch and was off again about 40 ps before it, while the NMOS down switch, driven by an inverter, conducted for the whole pulse.
- Fix: upb has its own driver, a transmission gate from uqb and two inverters, so it falls 17 ps ahead of up's rise and rises 4 ps after up's fall. On the down side the last stages are sized apart as well (5.6 um NMOS on dn, 16 um PMOS on dnb), so that the down current stops promptly at the reset. The reset devices were widened (state-node PMOS 4 to 6 um, reset NOR PMOS 1.8 to 2.5 um, arming pull-down 1.5 to 2.5 um), which puts the pulse at 104 ps at tt and 134 ps at slow. The same scratch cycle now gives 25.6 fC up against -26.6 fC down, and the bench's static offset is -3.9, +1.8 and +3.1 ps at 0.55, 0.85 and 1.15 V (runs/pfd.tt.md, schematic).
