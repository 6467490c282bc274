# qvco_core layout

The core is drawn by layout/qvco_core.tcl, one Magic script that places the kit's own device generators (the sky130 `*_draw` procedures, through `magic::gencell_makecell`) and wires them with paint and box commands. `make layout` runs it from the project root and writes build/layout/qvco_core.gds, the .mag views and build/layout/qvco_core.pex.spice, Magic's capacitance-only extraction of the flattened cell. tools/merge_fingers.py then writes build/layout/qvco_core.sim.spice, the same netlist with its parallel fingers in the schematic's form, which the benches simulate (qvco_core-extracted-fingers.md). Device sizes sit once at the top of the script and equal those of netlists/qvco_core.spice. The fixed tank capacitor side is the single variable `cfix`. The capacitors on the tank nodes have their top plates contacted along a middle strip (`ccov`), because Magic counts metal4 over a plate as extra capacitance (qvco_core-layout-mim-top-plate.md). doc/layout.png is drawn from the GDS by tools/layout_png.py (`make layout-png`).

## Floorplan

The I half sits left of a vertical axis and the Q half right of it. Each half is drawn by one procedure in its own frame, and the I half is the exact mirror image of the Q half: every device is flipped and every rectangle is reflected. Only the four directivity gate wires cross the axis.

Each half has two vertical metal4 trunks, 1.6 um wide and 139 um long. The n trunk (in, qn) runs 5 um from the axis and the p trunk (ip, qp) 66.6 um from it. Everything that hangs between the two tank nodes sits between the trunks, p side next to the p trunk and n side next to the n trunk, so the two trunks of a half see the same kinds of neighbours. From the bottom edge upwards:

- The tail bus (si, sq), 1.6 um of metal3 along the bottom edge, with the pin of each half next to the axis for the coupled tail pair.
- The switching pair, each device next to its own drain trunk, with the cross-coupled gates on two tracks between the pair and the tail.
- The directivity devices, two per half, stacked next to the axis (see below).
- The vdd line (2 um of metal2) and the quench switch in the middle of each half, its nwell tied to vdd.
- The fixed tank capacitor.
- The four bank rows. The two capacitors of a bit face their own trunks and the switch sits in the middle. The 25 kohm bias resistors stand in two strips beside the switches and span all four rows.
- The three varactor sections. Each side of a section is a coupling capacitor on its trunk, its 9 kohm bias resistor and two four-finger varactor cells.
- A 2 um vss line (metal1 and metal3) with the substrate tie under it, and above it the vctrl, vb0, vb1 and vb2 lines along the top edge under the three tap filters. The shield line keeps the taps and vctrl away from the tank wiring, and all their pins are on the left edge of the top strip.

The bank gate lines run out on metal1 to the outer edges, bi0..bi3 on the left and bq0..bq3 on the right.

## Directivity wiring

The directivity devices couple the halves crosswise (qp drives xdi1, in drives xdq1, qn drives xdi2, ip drives xdq2), so a mirror alone cannot balance them. We place both devices of a half at the same distance from the axis, one above the other, which makes each tank node's horizontal wire the same length as its partner's (ip with qp, in with qn). The four gate wires share a channel between the two rows. ip and qp run their own halves at the same height and step to separate tracks only near the axis, and each wire climbs to its pad on metal2 at the far device's gate bar. The drains run straight to their own trunks on metal3.

## Current density

We sized the tail, supply and ground paths for 5 mA with the kit's average current limits, which we read as the DCCURRENTDENSITY AVERAGE entries of the sky130_fd_sc_hd technology LEF (max corner, Tj = 90 C).

| Layer | Limit | Narrowest path | Width | Capacity |
|---|---|---|---|---|
| metal2 | 2.8 mA/um | directivity source bar | 1.8 um | 5.0 mA |
| metal2 | 2.8 mA/um | vdd line, pair source blocks | 2.0, 2.2 um | 5.6, 6.2 mA |
| metal3 | 6.8 mA/um | tail bus, vss line | 1.6, 2.0 um | 10.9, 13.6 mA |
| metal4 | 6.8 mA/um | tank trunks | 1.6 um | 10.9 mA |
| via2 | 0.48 mA a cut | pair source, directivity bar to tail bus | 15, 12 cuts | 7.2, 5.8 mA |

## Extraction

Magic extracts capacitance only, as for every block of the project, because its resistance extraction can fail on varactors. The balance figures, wiring capacitance and area are recorded in runs/layout.qvco_core.md. signoff checks that the merged netlist matches the schematic and holds Magic's capacitance, through the cell's `extracted` key in both configurations.

## Open items

- Magic's full rules mark every varactor gate as an uncontacted tap (licon.16), on the kit generator's cell alone as well (qvco_core-layout-varactor-drc.md). The KLayout deck passes the layout.
- The wiring adds 62 to 69 fF to each tank node, most of it on the long horizontal runs to the p trunk (qvco_core-layout-trunk-pair.md, qvco_core-layout-mim-top-plate.md). The fixed tank capacitors were shrunk and the bank re-weighted to re-centre the bands (qvco_core-extracted-recentre.md). A tighter floorplan with shorter runs to the p trunks would give back tuning range.
