# qvco_core layout: tank wiring and the trunk-pair variant

Before the MIM top plates were reduced to a contact strip (qvco_core-layout-mim-top-plate.md), the drawn core put 78 to 84 fF of wiring on each tank node, against the few percent of the tank's 450 fF that the plan allowed. Most of it came from three sources:

- The long horizontal runs to the p trunk, 66.6 um from the axis: the directivity drain and gate wires, the pair's gate track, the quench and the fixed capacitor. Magic's area and perimeter coefficients put about 20 fF of each p node's 37 fF to ground on them (a hand estimate, not a separate extraction).
- The MIM top plates. Magic counts the metal4 top plate over its own metal3 bottom plate as wiring. For the fixed capacitor alone that was 7 fF across the tank, measured on the variant below by extracting it once without that capacitor.
- Coupling to the tail, mostly through the pair's gate tracks beside the tail bus: 8.3 fF from ip to si with the tail bus at 1.6 um, 10.1 fF when it was 3 um wide.

We drew and extracted a variant to cut the first source. Both trunks of a half ran side by side next to the axis, and every element hung off them towards the outer edge, with each bit's two capacitors stacked and the n-side top plates taken under the p trunk on metal3. It passed LVS and, apart from licon.16, DRC.

| Layout | ip to vss (fF) | C(ip, in) (fF) | ip total (fF) | in total (fF) |
|---|---|---|---|---|
| trunks either side of each half (drawn, 3 um tail bus) | 36.8 | 11.6 | 86.6 | 79.8 |
| trunk pair next to the axis | 20.6 | 23.7 | 80.0 | 89.2 |

Cause: the variant traded ground capacitance for tank-to-tank coupling. Stacked capacitors put their top-plate stubs 4 to 7 um apart for 20 um, each n-side jumper crosses under the p trunk, and the fixed capacitor's top plate stays. Since C(ip, in) counts twice in the differential mode, the variant loads the tank more (68 fF of ground plus twice the coupling, against 60 fF for the drawn floorplan with the same tail bus).

Result: we kept the first floorplan and cut the MIM share instead, which left 63 to 69 fF on each tank node. The fixed capacitors (xcfi, xcfq) will have to shrink to re-centre the bands, which the extracted vco bench sizes.
