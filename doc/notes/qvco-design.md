# QVCO design

The oscillator is two NMOS cross-coupled LC tanks whose tail nodes are tied through a coupled coil pair, after "A Low-Phase-Noise 5-GHz CMOS Quadrature VCO Using Superharmonic Coupling" (sections II and V). The pair couples the tanks' second harmonics in anti-phase, so the outputs run in quadrature, and four directivity devices set the sense, I ahead of Q. A top-side PMOS mirror feeds 2.5 mA into each tank's centre tap, and the two centre taps are strapped together. Unlike the paper's circuit, the tail pair resonates near 12 GHz, well above twice the output frequency (qvco-tail-resonance.md).

The design is split in three leaves and one connecting level:

| File | Contents |
|---|---|
| netlists/qvco_core.spice | Switching pairs, directivity devices, quench switches, fixed and tap MIMs, sectioned varactors, two 4-bit banks. Mirrored between I and Q. |
| netlists/qvco_coils.spice | Ideal pi models of the four 5 nH tank coils (Q of 10 at 3.2 GHz), the centre-tap strap and the 0.7 nH tail pair (k = 0.55, odd-mode Q of 10 at 6.4 GHz). |
| netlists/qvco_bias.spice | PMOS mirror, 1:25 from the 100 uA of ibias_vco into each centre tap, with an enable pull-up. |
| netlists/qvco.spice | Connects the three leaves. Included by the decks, not a cell. |

## Ports and conventions

| Port | Meaning |
|---|---|
| ip, in, qp, qn | Tank nodes. I leads Q, so qp rises a quarter period after ip. |
| si, sq | Tail nodes of the I and Q pairs (core to coils only). |
| ti, tq | Centre taps (bias to coils only). |
| vctrl | Varactor wells. A higher vctrl gives a higher frequency. |
| vb0, vb1, vb2 | Varactor section taps from the bias block, 0.45, 0.95 and 1.45 V at vdd = 1.8 V. |
| bi0..bi3, bq0..bq3 | Band code, bit 3 the MSB. A bit at vdd switches its capacitor in. Band 0 is the highest frequency and band 15 the lowest. Both tanks get the same code. |
| ibias | Diode of the PMOS mirror, sunk by ibias_vco. |
| en | At vdd the oscillator runs. At 0 qvco_bias turns its current off and the core's PMOS quench switches short each tank, so that the next rising edge of en restarts both tanks from a balanced state. The sequencer uses this to restart the core when I does not lead. |

## Sizing

- Tank coils of 5 nH put the 2.5 mA tanks at their voltage limit.
- The switching pairs are 14/0.15 lvt devices, narrow enough that 2.6 mA needs the gate drive that holds the tank common mode near 0.7 V, where cml_buf is biased (qvco-tank-common-mode.md).
- The directivity devices are 10/0.15 lvt, 0.7 of the pair's W/L, so that a Q-ahead start of the size the sequencer's restart leaves turns to I ahead (qvco-directivity-size.md).
- Each tank side has three varactor sections (cap_var_lvt, 7.3/0.18, 8 fingers) on taps 0.5 V apart, each coupled through 64 fF and biased through 9 kohm. The coupling capacitor is smaller than the varactor, which evens out Kvco between the corners (qvco-kvco-spread.md). Each tap carries 0.25 pF.
- The binary banks use MIM of 18.8, 35, 68 and 134 fF per side and lvt switches of 9, 18, 36 and 72 um. The LSB has 5 % more area than binary (qvco-tuning-range.md). Each switch node is biased from its tank node through 25 kohm, so that an off node never swings below vss (qvco-bank-off-nodes.md).
- A 132 fF MIM across each tank places the range so that the window edges hold with 20 to 30 MHz to spare at slow and fast.

The capacitor values are those of an AC run of each MIM alone at tt, 1 GHz.

## Results

All figures come from the schematic. The run records are in runs/.

| Figure | tt | slow | fast | Row |
|---|---|---|---|---|
| f_low_ghz | 2.862 | 2.728 | 3.018 | at most 3.0496 |
| f_high_ghz | 3.485 | 3.340 | 3.628 | at least 3.20 |
| overlap_min_frac | 0.472 | 0.457 | 0.435 | at least 0.25 |
| f_low_win_ghz | 2.871 | 2.739 | 3.028 | at most 3.0496 |
| f_high_win_ghz | 3.468 | 3.331 | 3.615 | at least 3.20, 3.30 at slow |
| win_overlap_min_frac | 0.207 | 0.230 | 0.162 | 0.15 aimed |
| rising_bands | 16 | 16 | 16 | 16 |
| settle_rem_mhz | 0.35 | 0.51 | 0.18 | at most 1 |
| local Kvco at the lock points (MHz/V) | 69 to 94 | 86 to 108 | 62 to 93 | 55 to 120 aimed |
| iq_phase_deg | 90.05 | 90.03 | 90.03 | |
| I/Q error with a 0.2 % tank offset, bands 0 and 15 (deg) | 0.34 | 0.38 | 0.23 | 1.5 budget |
| wrong_order_starts (iq bench) | 0 | 0 | 0 | 0 |

In oscillation the tank nodes sit at 0.68 to 0.73 V with 0.78 to 1.52 V peak differential over bands 0 and 15 and the three corners (runs/qvco_quadrature.md). At tt the centre taps carry 2.61 mA each while oscillating and the VCO draws 9.59 mW (runs/qvco_bias.tt.md). The tail pair resonates at 12.1 GHz in the odd mode and 22 GHz in the even mode with 145 fF on each tail node (runs/qvco_coils.tt.md). vctrl sees 930 fF at 0.4 V, 675 fF at 0.85 V and 540 fF at 1.15 V (small-signal at rest, band 8, scratch AC run of an earlier candidate, not repeated on the final netlists).

## Open points

- Every kicked Q-ahead start of up to 80 mV turns to I ahead at every corner in bands 0 and 15 (runs/qvco_quadrature.md). The iq bench's 0.5 V Q-ahead kick stays Q ahead in both bands at every corner and relies on the restart through en (iq-bench.md).
- The directivity devices run the tanks off resonance, which costs phase noise. The noise budget will show how much.
- The varactor load on vctrl is about five times that of the first cut, which adds to the loop filter's C2 (qvco-kvco-spread.md).
