# Phase-frequency detector

pfd is a tristate detector built from two transistor-level edge flops and a shared reset. A rising ref edge sets up, a rising fb edge sets dn, and once both are set a reset clears them after about 104 ps at tt. Each output has a complement (upb, dnb) for the current-steering pump, and the drivers of each pair are sized so that the pump's output switch of each side turns on and off at the right time, not so that the pair crosses together.

| Port | Function |
|---|---|
| ref | from refbuf |
| fb | fb_clk from div8_static |
| up, upb | pump up switch pair (upb drives the output switch, up the dump switch) |
| dn, dnb | pump down switch pair (dn drives the output switch, dnb the dump switch) |
| vdd, vss | supply |

## Design

Each side has three parts. The arming latch and state node are identical on both sides, and the output drivers differ in their sizes.

- Arming latch (ua, da). It is high while the side waits for an edge. The shared reset pulls it low, and it re-arms only once its input is low again, so an input that is still high after a reset cannot set the side twice. It holds itself through a sense inverter and a weak long-channel pair, whose pull-down is in series with an NMOS gated by the side's own input, so the keeper lets go while the input is low and the arming PMOS re-arms without a fight (crossing-pfd.md). An earlier keeper that used the input and the state node dipped on every edge (pfd-arming-node-dip.md).
- State node (uqb, dqb). It falls through a 4.1 um NMOS pair when the input rises on an armed side and rises through a 6 um PMOS when the reset disarms it. A small pair fed back from the buffered state holds it while the input is low.
- Output drivers. up and dn come from the state node through three inverters. upb and dnb come from it through an always-on transmission gate, which stands in for an inverter's delay, and two inverters, so every output has a driver of its own.

The pump's PMOS output switch conducts only while upb is well below its source, and the NMOS one while dn is well above ground. upb therefore falls about 17 ps ahead of up's rise and rises no earlier than up falls, and dn falls promptly at the reset. When upb was a transmission-gate copy of up's driver node, its slow edges cut the up current to about half the reset pulse and gave a static offset of 36 ps (pfd-static-offset.md). The NMOS of up's second stage is narrower than dn's, which brings the two path delays within 1 ps (pfd-path-skew-new-drivers.md).

rst is a NOR of the two state nodes, with its PMOS stacks swapped so that either node may arrive last and both see the same load. The loop from a state node through rst and the arming latch back to the state node is three gates, and it sets the reset pulse. The output drivers and their switch-gate loads of about 25 fF are outside the loop (pfd-reset-loop-too-slow.md).

The cell has 54 MOSFETs.

## Start state

A tristate detector leaves any start state once both sides have set and the reset has cleared them. Only the idle start was simulated. Benches start it idle with `.ic v(<instance>.uqb)={vdd} v(<instance>.dqb)={vdd}`.

## Results

From runs/pfd.tt.md (schematic, ref through refbuf, fb_clk from div8_static, the pump at its 250 uA code as load with its output held):

| Figure | tt | slow | fast |
|---|---|---|---|
| Reset pulse at zero error (ps) | 104.0 | 134.3 | 77.7 |
| Up minus down width at zero error (ps) | -2.3 | -3.4 | -2.2 |
| Path delays, ref to up and fb to dn (ps) | 152.8, 153.6 | 197.1, 197.6 | 116.1, 116.8 |
| Path difference (ps) | -0.8 | -0.5 | -0.7 |
| Static offset with the pump, out at 0.55, 0.85 and 1.15 V (ps) | -4.2, 2.0, 3.2 | -4.8, 1.5, 3.8 | -3.5, 3.1, 4.8 |
| Gain, -20 to +20 ps | 1.32 | 1.37 | 1.27 |
| Gain, -200 to +200 ps | 1.06 | 1.09 | 1.04 |
| fb_clk at 90 MHz against 100 MHz, five fb_clk cycles | up on 39.1 %, dn on 0.9 % | 39.5 %, 1.1 % | 26.7 %, 1.2 % |
| Power, one zero-error cycle with the pump gates (uW) | 140 | 126 | 179 |

The static offset is the pin error (fb_clk minus ref) at which the net pump charge of one reference cycle is zero, so a positive offset means ref leads in lock. The gains are the slope of the up minus down width against the phase error. Both pulses are present down to zero error, so there is no dead zone. upb falls 15 to 20 ps ahead of up at every corner, so the pump's two up switches are never both off at the set edge (cp-slow-up-headroom.md).

## Open items

- The width gain near zero error is 1.32 at tt. In charge, the slope near zero is 0.378 fC/ps against a 252 uA pump, 1.50 times the nominal gain, which will raise the loop bandwidth near lock unless the model takes it from a bench (pfd-gain-near-zero.md).
- The offset changes by 7.4 ps from 0.55 to 1.15 V at tt, 8.6 ps at slow and 8.3 ps at fast. The pump's DC match at code 2 moves by 1.4 % over that range at tt and 1.9 % at slow (runs/cp.tt.md), which accounts for about 1.5 and 2.5 ps at the reset pulse of each corner, so most of the change comes from the switching edges. That split is an estimate, not a separate run.
