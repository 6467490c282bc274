# qvco_core layout: varactor multiplier in LVS

The schematic wrote each varactor as one instance with vm=8, and the layout draws eight fingers of 7.3/0.18. LVS merged the fingers into W = 58.4 um and refused vm=8, because only m multiplies there.

A single instance of w = 58.4 is not the same device: the model adds a fixed 0.56 fF and a length term once per instance. An AC run of the kit model at 3.2 GHz, with the well at 0.85 V, compared three forms at gate biases of 0.2, 0.85 and 1.5 V:

| Form | C at 0.2 V (fF) | C at 1.5 V (fF) | Series R at 0.85 V (ohm) |
|---|---|---|---|
| eight instances of vm=1 | 32.79 | 98.11 | 51.07 |
| one instance with m=8 | 32.79 | 98.11 | 51.07 |
| one instance with vm=8 | 31.74 | 97.06 | 54.26 |

m=8 equals the eight drawn fingers exactly, and vm=8 has 1.05 fF less at the gate (one 0.15 fF gate capacitor in place of eight) and 6 % more series resistance.

Fix: netlists/qvco_core.spice writes each varactor with m=8, which ngspice applies inside the kit subcircuit (the project's own subcircuits still repeat their instances). Eight repeated instances gave the same LVS match, but the vco bench at tt with them had reached only its seventh of sixteen bands after 18 CPU-minutes, against 6.4 minutes for the whole bench before.

Note that signoff's extraction keeps the 96 fingers as separate instances, so every bench that simulates the extracted core carries that cost (runs/layout.qvco_core.md).
