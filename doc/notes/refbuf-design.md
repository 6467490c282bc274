# Reference input buffer

refbuf squares up the off-chip reference (95.3 to 100 MHz) and drives the detector's ref input. It is two inverters.

| Port | Function |
|---|---|
| in | from the pad |
| out | to the detector's ref input |
| vdd, vss | supply |

## Design

- The input inverter (2.5/1 um) trips near vdd/2 and adds a few fF to the pad's 1 pF.
- The output inverter (6/3 um) is the same as the divide-by-8 output, so the detector's two inputs get similar edges. The detector switches below vdd/2, and unequal edges on its inputs would show up as a static phase offset.

The cell has 4 MOSFETs. The route to the detector is estimated at 20 fF of wire and is placed in the benches.

## Results

From runs/refbuf.tt.md (schematic, tt, 0 to vdd source with 200 ps edges through 50 ohm and 1 pF, load the detector's ref input and 20 fF of wire):

| Figure | Value |
|---|---|
| Delay, pad to out at vdd/2 | 121 ps rising, 124 ps falling |
| Duty shift | 2.8 ps |
| Output edges, 10 to 90 % | 70 ps rising, 51 ps falling |
| Pad edge, 10 to 90 % | 193 ps |
| Power at 100 MHz | 15 uW |
