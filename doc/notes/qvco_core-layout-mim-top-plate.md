# qvco_core layout: metal4 over the MIM plates

The first extraction put 84 fF of wiring on ip, and the extracted vco bench ran bands 0 to 9 between 8.8 and 11.9 % below the schematic (runs/layout.qvco_core.md).

Cause: Magic counts metal4 over a MIM's bottom plate as capacitance between the two plates, on top of the capacitor itself, and the kit's generator covers the whole plate with metal4 and contacts by default. A lone 7.98 um capacitor from the generator extracted these parasitics:

| Top-plate contacts | Top to bottom plate (fF) | Top plate to substrate (fF) |
|---|---|---|
| whole plate (ccov 100) | 6.20 | 0.80 |
| middle strip (ccov 20) | 2.17 | 0.29 |

The fixed capacitor sits across the tank, so its share counts twice in the differential mode, and every bank and coupling capacitor adds its own between the tank node and its switch or gate node.

Fix: every capacitor on a tank node is drawn with its top plate contacted along a middle strip (`ccov` at the top of the script), and the metal4 stubs to the trunks are 0.8 to 1.0 um wide. ip went from 84.3 to 69.1 fF and C(ip, in) from 10.6 to 7.0 fF, and LVS and the KLayout deck still pass. The extracted bands rose by about 1 % (bands 0 to 9 now 7.4 to 10.5 % below the schematic at 0.85 V, against 9.0 to 11.6 %). The strip leaves the capm plate to spread the current across the capacitor, which raises its series resistance. We did not measure that, and a capacitor of the kit's own model has no such term.
