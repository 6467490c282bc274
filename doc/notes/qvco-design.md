# QVCO first cut

The oscillator is two NMOS cross-coupled LC tanks whose tail nodes are tied through a coupled coil pair, as in "A Low-Phase-Noise 5-GHz CMOS Quadrature VCO Using Superharmonic Coupling" (sections II and V). The pair resonates near twice the output frequency in the odd mode, so the tanks' second harmonics run in anti-phase and the outputs run in quadrature. A top-side PMOS mirror feeds 2.5 mA into each tank's centre tap, and the two centre taps are strapped together. Four directivity devices set the sense, I ahead of Q.

The design is split in three leaves and one connecting level:

| File | Contents |
|---|---|
| netlists/qvco_core.spice | Switching pairs, directivity devices, quench switches, fixed and decoupling MIMs, sectioned varactors, two 4-bit banks. Mirrored between I and Q. |
| netlists/qvco_coils.spice | Ideal pi models of the four 5 nH tank coils (Q of 10 at 3.2 GHz), the centre-tap strap and the 2.5 nH tail pair (k = 0.55, odd-mode Q of 10 at 6.4 GHz). |
| netlists/qvco_bias.spice | PMOS mirror, 1:25 from the 100 uA of ibias_vco into each centre tap, with an enable pull-up. |
| netlists/qvco.spice | Connects the three leaves. Included by the decks, not a cell. |

## Ports and conventions

| Port | Meaning |
|---|---|
| ip, in, qp, qn | Tank nodes. I leads Q, so qp rises a quarter period after ip. |
| si, sq | Tail nodes of the I and Q pairs (core to coils only). |
| ti, tq | Centre taps (bias to coils only). |
| vctrl | Varactor wells. A higher vctrl gives a higher frequency. |
| vb0, vb1, vb2 | Varactor section taps from the bias block, 0.55, 0.85 and 1.15 V at vdd = 1.8 V. |
| bi0..bi3, bq0..bq3 | Band code, bit 3 the MSB. A bit at vdd switches its capacitor in. Band 0 is the highest frequency and band 15 the lowest. Both tanks get the same code. |
| ibias | Diode of the PMOS mirror, sunk by ibias_vco. |
| en | At vdd the oscillator runs. At 0 qvco_bias turns its current off and the core's PMOS quench switches short each tank, so that the next rising edge of en restarts both tanks from a balanced state. The sequencer uses this to restart the core when I does not lead. |

## Sizing

- Tank coils of 5 nH put the 2.5 mA tanks at their voltage limit (about 0.75 V on each node around a 0.87 V common mode). At 2 nH the swing was current-limited and the tanks locked in phase.
- The switching pairs are 24/0.15 lvt devices. The directivity devices are 8/0.15, a third of the pair's W/L, because the 1 % size of the paper did not turn a start kicked with Q ahead. They pull the frequency about 7 % above the tank resonance.
- Each tank side has three varactor sections (cap_var_lvt, 4.5/0.18, 2, 3 and 3 fingers on vb0, vb1 and vb2), each coupled through 167 fF and biased through 20 kohm, a 40 MHz pole. By hand, the gate resistors add about 10 % to the tank loss.
- The binary banks use MIM of 11.9, 24, 47 and 95 fF per side and lvt switches of 6.4 to 51 um. Each switch node is biased from its tank node through 100 kohm, so that an off node never swings below vss.
- A 151 fF MIM across each tank sets the band centre, and 5.2 pF on each varactor tap keeps the ladder taps still while the gates pump charge.

## Results

All figures come from the schematic. The run records are in runs/.

| Figure | tt | slow | fast | Row |
|---|---|---|---|---|
| f_low_ghz | 2.885 | 2.762 | 2.990 | at most 3.0496 |
| f_high_ghz | 3.374 | 3.207 | 3.617 | at least 3.20 |
| overlap_min_frac | 0.337 | 0.432 | -0.110 | at least 0.25 |
| rising_bands | 14 | 16 | 4 | |
| iq_phase_deg | 90.03 | 90.04 | 90.03 | |

Slow and fast were run once for information, without tuning. At tt the centre taps carry 2.55 mA each and the VCO draws 9.4 mW. The tail pair resonates at 6.39 GHz in the odd mode and 11.86 GHz in the even mode with 145 fF on each tail node. vctrl sees 210 fF at 0.4 V, 126 fF at 0.85 V and 90 fF at 1.15 V (small-signal at rest, scratch AC run). Kicked starts with I ahead, Q ahead and in phase all end with I ahead at tt (qvco-iq-starts.md).

## Open points

- At fast the bands do not rise monotonically and the overlap row is missed. The cause was not found in this pass.
- At tt two bands are not monotonic over the whole window, bands 1 to 5 have a Kvco ratio above 2:1, and bands 0 and 1 peak above 120 MHz/V.
- The device count of qvco_core is 91, above the budget of about 80. The 16 bank bias resistors, the three tap decoupling capacitors and the two fixed capacitors account for the difference.
- The strong directivity devices run the tanks off resonance, which costs phase noise and may raise the quadrature error under mismatch. The qbuf bench will show the latter.
- The vb taps of the bias block have about 22 kohm of source impedance. The decoupling in the core covers it, but buffered taps would let it go.
