# cp at tt

Command: `signoff sim signoff/donq.toml cp --corner tt`, run from /work/main on 2026-12-20.
Wall time 61.7 s, ngspice analysis time 59.1 s (elapsed 60.2 s), on a machine shared with other runs. The netlist is unchanged since the previous run, and every tt figure came out the same.

Every figure below comes from the schematic (netlists/cp.spice), with no layout.

## Devices

| MOSFETs | Varactors | MIM | Resistors | Wire capacitors |
|---|---|---|---|---|
| 29 | 0 | 1 | 0 | 0 |

## Setup

The reference is ibias_cp of the bias block. up, upb, dn and dnb each come through a sky130_fd_sc_hd__inv_2 and a sky130_fd_sc_hd__inv_4. out is held by a voltage source so that its current and charge can be read. Currents are DC with one side steered to out, and the mismatch is (up - dn) over their mean.

## Currents

| Code | out (V) | up (uA) | dn (uA) |
|---|---|---|---|
| 0 | 0.40 | 153.4 | 151.9 |
| 0 | 0.55 | 153.3 | 152.6 |
| 0 | 0.85 | 153.1 | 153.5 |
| 0 | 1.15 | 152.3 | 153.7 |
| 0 | 1.30 | 150.7 | 153.8 |
| 1 | 0.40 | 201.2 | 199.1 |
| 1 | 0.55 | 201.1 | 200.0 |
| 1 | 0.85 | 200.8 | 201.0 |
| 1 | 1.15 | 199.5 | 201.3 |
| 1 | 1.30 | 196.4 | 201.4 |
| 2 | 0.40 | 248.9 | 246.1 |
| 2 | 0.55 | 248.8 | 247.2 |
| 2 | 0.85 | 248.3 | 248.5 |
| 2 | 1.15 | 246.2 | 248.8 |
| 2 | 1.30 | 239.8 | 248.9 |
| 3 | 0.40 | 296.1 | 292.6 |
| 3 | 0.55 | 295.8 | 294.1 |
| 3 | 0.85 | 295.2 | 295.5 |
| 3 | 1.15 | 291.5 | 295.8 |
| 3 | 1.30 | 280.0 | 295.9 |

| Figure | Value |
|---|---|
| worst mismatch over 0.55 to 1.15 V, codes 0, 1, 2, 3 | 0.95, 0.89, 1.05, 1.49 % |
| worst mismatch, all codes | 1.49 % |
| pump supply power, code 2, idle at 0.85 V | 628 uW |
| current into out with en = 0, up or dn asserted | 0.10 nA, -0.04 nA |

## Locked pulse pair

Up and down pulses of 100 ps repeat every 10 ns at code 2, and the charge into out over the third period is integrated. The offset is that charge over 250 uA.

| out (V) | Charge (fC) | Offset (ps) |
|---|---|---|
| 0.55 | 0.46 | 1.8 |
| 0.85 | -0.69 | -2.8 |
| 1.15 | -1.23 | -4.9 |

The detector's own outputs drive this pump in benches/pfd.sp, where the static offset at the three voltages is read (runs/pfd.tt.md).

## Slow corner

The same deck at the slow corner (`--corner slow`, schematic, 61.1 s wall, 58.5 s analysis) gave:

| Figure | Value |
|---|---|
| worst mismatch over 0.55 to 1.15 V, codes 0, 1, 2, 3 | 1.50, 1.70, 2.38, 3.59 % |
| up and dn at code 2, 1.15 V | 192.4, 197.1 uA |
| up and dn at code 3, 1.15 V | 225.3, 233.6 uA |
| pump supply power, code 2, idle at 0.85 V | 474 uW |
| current into out with en = 0, up or dn asserted | 5.9 nA, -1.1 nA |
| locked pulse pair, offset at 0.55, 0.85, 1.15 V | -2.2, 6.4, 10.5 ps |

At code 3 the up current falls between 0.85 and 1.15 V, and the match exceeds 3 % at 1.15 V (doc/notes/cp-slow-up-headroom.md).

