# qvco_core layout, drawing and extraction

## Final layout, after re-centring

The committed layout has the fixed tank capacitors at 6.78 um square and the lower bank bits at 3.05 um square, 5.671 by 3.05 um and 5.671 by 5.80 um (doc/notes/qvco_core-extracted-recentre.md). Its figures come from `make layout` and `signoff run signoff/qvco_core.toml` on 2026-12-21 (drc open on licon.16 only, lvs and pex passed, qvco_core.area_um2 = 23966, qvco_core.wiring_fF = 980.9), and the balance below from `build/venv/bin/python tools/layout_balance.py build/extracted/qvco_core.spice` after `signoff extract signoff/qvco_core.toml qvco_core`. Everything in this section comes from the extracted layout.

| Net | To vss (fF) | To other nets (fF) | Total (fF) | Largest coupling (fF) |
|---|---|---|---|---|
| ip | 36.04 | 32.57 | 68.61 | si 8.34 |
| in | 29.68 | 32.91 | 62.59 | si 8.17 |
| qp | 36.05 | 32.40 | 68.45 | sq 8.36 |
| qn | 29.65 | 32.66 | 62.31 | sq 8.11 |
| si | 11.13 | 18.75 | 29.89 | ip 8.34 |
| sq | 11.13 | 18.71 | 29.85 | qp 8.36 |
| vctrl | 201.51 | 85.06 | 286.57 | vb0 8.19 |

| Pair | I side (fF) | Q side (fF) | I less Q (fF) | Share of the tank |
|---|---|---|---|---|
| ip against qp, total | 68.61 | 68.45 | +0.16 | +0.036 % |
| ip against qp, to vss | 36.04 | 36.05 | -0.01 | -0.001 % |
| in against qn, total | 62.59 | 62.31 | +0.28 | +0.063 % |
| in against qn, to vss | 29.68 | 29.65 | +0.03 | +0.007 % |
| C(ip, in) against C(qp, qn) | 6.43 | 6.24 | +0.19 | +0.042 % |
| C(ip, si) against C(qp, sq) | 8.34 | 8.36 | -0.02 | -0.003 % |
| C(in, si) against C(qn, sq) | 8.17 | 8.11 | +0.06 | +0.013 % |

Wiring capacitance in all: 980.6 fF

The sections below record the runs on the layout as first drawn, with the schematic's capacitor sizes.

Commands, run from /work/main on 2026-12-21:

    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/qvco_core.tcl
    signoff run build/work/layout/layoutcore.toml --only drawn
    build/venv/bin/python tools/layout_balance.py build/extracted/qvco_core.spice

The Magic script took 2.8 s of wall time (2.6 s user) to draw the core, write the GDS and extract it. The signoff run took 9.4 s of wall time (15.3 s user and 0.8 s system over its tools). build/work/layout/layoutcore.toml is a scratch configuration of kind analog with the three corners of the project's limits, the cell qvco_core, netlists/qvco_core.spice as schematic and build/layout/qvco_core.gds as layout. Every figure below comes from the extracted layout (signoff's flat Magic extraction, capacitance only, build/extracted/qvco_core.spice) unless it is marked schematic.

## Checks

| Check | Result |
|---|---|
| drc, KLayout deck | no marker |
| drc, Magic full rules | 96 licon.16 marks, one on every varactor gate, and nothing else (doc/notes/qvco_core-layout-varactor-drc.md) |
| lvs | match (varactors written with m=8, doc/notes/qvco_core-layout-varactor-fingers.md) |
| pex | netlist written |

| Figure | Value |
|---|---|
| qvco_core.area_um2 | 23966 (140.4 x 170.7 um) |
| qvco_core.wiring_fF | 987.1 |

## Tank, tail and control nets

| Net | To vss (fF) | To other nets (fF) | Total (fF) | Largest coupling (fF) |
|---|---|---|---|---|
| ip | 36.07 | 33.00 | 69.07 | si 8.33 |
| in | 30.12 | 33.41 | 63.53 | si 8.16 |
| qp | 36.08 | 32.84 | 68.91 | sq 8.35 |
| qn | 30.09 | 33.16 | 63.25 | sq 8.11 |
| si | 11.19 | 18.74 | 29.92 | ip 8.33 |
| sq | 11.19 | 18.69 | 29.88 | qp 8.35 |
| vctrl | 206.41 | 85.02 | 291.43 | vb0 8.19 |

Most of vctrl's capacitance to vss is the varactor wells' junction to the substrate, which Magic extracts as wiring: its well coefficient (0.12 fF/um2) over the 96 finger wells gives about 150 fF. All of it adds to the loop filter's C2.

## I against Q

The share is of the tank's 450 fF a side.

| Pair | I side (fF) | Q side (fF) | I less Q (fF) | Share of the tank |
|---|---|---|---|---|
| ip against qp, total | 69.07 | 68.91 | +0.16 | +0.036 % |
| ip against qp, to vss | 36.07 | 36.08 | -0.01 | -0.001 % |
| in against qn, total | 63.53 | 63.25 | +0.28 | +0.063 % |
| in against qn, to vss | 30.12 | 30.09 | +0.03 | +0.007 % |
| C(ip, in) against C(qp, qn) | 7.02 | 6.83 | +0.19 | +0.042 % |
| C(ip, si) against C(qp, sq) | 8.33 | 8.35 | -0.02 | -0.003 % |
| C(in, si) against C(qn, sq) | 8.16 | 8.11 | +0.06 | +0.013 % |

The p nodes carry about 5.5 fF more than the n nodes in each half, because the p trunk lies 61.6 um further from the axis than the n trunk.

## Varactor gates and bank nodes

Each I node and its Q mirror extract to within 0.01 fF, so one row stands for both (gip0 for gqp0, ain3 for aqn3 and so on).

| Node | To vss (fF) | Total (fF) | Largest coupling (fF) |
|---|---|---|---|
| gip0, gin0 | 7.04, 7.12 | 15.26, 15.26 | vctrl 6.17 |
| gip1, gin1 | 6.84, 6.84 | 15.54, 15.54 | vctrl 6.32 |
| gip2, gin2 | 6.98, 6.98 | 15.67, 15.67 | vctrl 6.32 |
| aip0, ain0 | 3.66, 4.54 | 7.72, 9.45 | each other 1.87 |
| aip1, ain1 | 3.88, 4.83 | 10.73, 12.12 | each other 3.65 |
| aip2, ain2 | 3.79, 4.98 | 15.57, 16.95 | each other 7.19 |
| aip3, ain3 | 4.65, 5.48 | 25.38, 26.69 | each other 14.32 |

## Schematic with the drawn varactors

Command, run from /work/main on 2026-12-21, from a scratch configuration that copies the project's [library], [spice], include and vco bench and points qvco_core at the changed netlist:

    signoff sim build/work/layout/layoutvco.toml vco --corner tt

The run took 7:10 of wall time, 428.9 s user and 2.1 s system; ngspice's analysis time was 426.0 s over the 16 transients (elapsed 428.4 s, one thread), against 380.7 s for the record in runs/vco.tt.txt. All figures come from the schematic.

Every one of the 112 grid points is lower than in runs/vco.tt.txt, by 1.39 MHz (band 15 at 0.4 V) to 4.20 MHz (band 0 at 1.3 V), 0.05 to 0.12 %. The shift is the per-finger 0.15 fF gate capacitor of the varactor model, which eight fingers (m=8) carry eight times and vm=8 only once, and it grows with vctrl as the varactor's own capacitance falls and the coupling capacitor passes more of it to the tank.

| Figure | runs/vco.tt.txt (vm=8) | m=8 |
|---|---|---|
| f_high_win_ghz | 3.4678 | 3.4640 |
| f_low_win_ghz | 2.8709 | 2.8693 |
| win_overlap_min_frac | 0.207 | 0.191 |
| rising_bands | 16 | 16 |
| settle_rem_mhz | 0.354 | 0.405 |
| iq_phase_deg | 90.045 | 90.046 |

## vco bench on the extracted core

Commands, run from /work/main on 2026-12-21, from scratch configurations equal to the one above with a layout key on qvco_core, so that the bench simulates signoff's extraction of the GDS:

    signoff sim build/work/layout/layoutvcox.toml vco --corner tt
    signoff sim build/work/layout/layoutvcoy.toml vco --corner tt

Each run stopped at the bench's 30-minute limit, so the bench printed no figure. The frequencies below are read from the run logs, as 6 cycles over the last of the three windows at each level, and are compared with the schematic run above. They come from the extracted layout.

The first run drew every MIM top plate whole (84.3 fF on ip). It finished bands 0 to 9 in 30:03 of wall time (1801.7 s user), and those bands ran 8.8 to 11.9 % below the schematic.

| Band | 0.4 V (GHz) | 0.55 V | 0.85 V | 1.15 V | 1.3 V | Shift at 0.85 V |
|---|---|---|---|---|---|---|
| 00 | 3.0163 | 3.0251 | 3.0471 | 3.0664 | 3.0773 | -11.3 % |
| 01 | 2.9642 | 2.9726 | 2.9937 | 3.0123 | 3.0227 | -11.6 % |
| 02 | 2.9347 | 2.9428 | 2.9632 | 2.9811 | 2.9912 | -11.4 % |
| 03 | 2.9098 | 2.9177 | 2.9378 | 2.9554 | 2.9654 | -11.0 % |
| 04 | 2.8863 | 2.8941 | 2.9138 | 2.9309 | 2.9407 | -10.6 % |
| 05 | 2.8639 | 2.8715 | 2.8909 | 2.9078 | 2.9175 | -10.2 % |
| 06 | 2.8347 | 2.8420 | 2.8607 | 2.8769 | 2.8862 | -10.1 % |
| 07 | 2.8126 | 2.8197 | 2.8381 | 2.8541 | 2.8633 | -9.7 % |
| 08 | 2.7910 | 2.7980 | 2.8160 | 2.8317 | 2.8407 | -9.3 % |
| 09 | 2.7710 | 2.7779 | 2.7956 | 2.8111 | 2.8200 | -9.0 % |

The second run is the drawn layout, with the tank capacitors' top plates contacted along a strip (69.1 fF on ip). It finished bands 0 to 11 in 30:02 of wall time (1801.2 s user), and those bands ran 6.7 to 10.8 % below the schematic. Band 0 reaches 3.094 GHz at 1.15 V, under the 3.20 GHz that the window must reach at tt, so the fixed tank capacitors must shrink before the extracted core covers the range.

| Band | 0.4 V (GHz) | 0.55 V | 0.85 V | 1.15 V | 1.3 V | Shift at 0.85 V |
|---|---|---|---|---|---|---|
| 00 | 3.0436 | 3.0524 | 3.0744 | 3.0937 | 3.1046 | -10.5 % |
| 01 | 3.0168 | 3.0254 | 3.0469 | 3.0657 | 3.0763 | -10.1 % |
| 02 | 2.9915 | 2.9999 | 3.0210 | 3.0395 | 3.0500 | -9.6 % |
| 03 | 2.9623 | 2.9703 | 2.9909 | 3.0087 | 3.0189 | -9.4 % |
| 04 | 2.9373 | 2.9453 | 2.9654 | 2.9830 | 2.9930 | -9.0 % |
| 05 | 2.9139 | 2.9216 | 2.9414 | 2.9585 | 2.9684 | -8.6 % |
| 06 | 2.8914 | 2.8989 | 2.9184 | 2.9353 | 2.9450 | -8.2 % |
| 07 | 2.8627 | 2.8700 | 2.8887 | 2.9049 | 2.9142 | -8.1 % |
| 08 | 2.8404 | 2.8476 | 2.8660 | 2.8820 | 2.8912 | -7.7 % |
| 09 | 2.8188 | 2.8258 | 2.8439 | 2.8596 | 2.8686 | -7.4 % |
| 10 | 2.7987 | 2.8055 | 2.8234 | 2.8389 | 2.8478 | -7.1 % |
| 11 | 2.7753 | 2.7820 | 2.7994 | 2.8144 | 2.8231 | -6.9 % |

The extracted core costs the bench at least four times the schematic's CPU time, 30 CPU-minutes for 12 bands against 7.1 for all 16, because signoff's extraction keeps the 96 varactor fingers as separate instances. Bands 12 to 15, the bench's figures and the slow and fast corners were not run.
