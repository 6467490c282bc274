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

- Arming latch (ua, da). It is high while the side waits for an edge. The shared reset pulls it low, and it re-arms only once its input is low again, so an input that is still high after a reset cannot set the side twice. It holds itself through a sense inverter and a weak long-channel pair. An earlier keeper that used the input and the state node dipped on every edge (pfd-arming-node-dip.md).
- State node (uqb, dqb). It falls through a 4.1 um NMOS pair when the input rises on an armed side and rises through a 6 um PMOS when the reset disarms it. A small pair fed back from the buffered state holds it while the input is low.
- Output drivers. up and dn come from the state node through three inverters. upb and dnb come from it through an always-on transmission gate, which stands in for an inverter's delay, and two inverters, so every output has a driver of its own.

The pump's PMOS output switch conducts only while upb is well below its source, and the NMOS one while dn is well above ground. upb therefore falls about 17 ps ahead of up's rise and rises no earlier than up falls, and dn falls promptly at the reset. When upb was a transmission-gate copy of up's driver node, its slow edges cut the up current to about half the reset pulse and gave a static offset of 36 ps (pfd-static-offset.md). The NMOS of up's second stage is narrower than dn's, which brings the two path delays within 1 ps (pfd-path-skew-new-drivers.md).

rst is a NOR of the two state nodes, with its PMOS stacks swapped so that either node may arrive last and both see the same load. The loop from a state node through rst and the arming latch back to the state node is three gates, and it sets the reset pulse. The output drivers and their switch-gate loads of about 25 fF are outside the loop (pfd-reset-loop-too-slow.md).

The cell has 54 MOSFETs.

## Start state

A tristate detector leaves any start state once both sides have set and the reset has cleared them. Only the idle start was simulated. Benches start it idle with `.ic v(<instance>.uqb)={vdd} v(<instance>.dqb)={vdd}`.

## Results

From runs/pfd.tt.md (schematic, tt, ref through refbuf, fb_clk from div8_static, the pump at 250 uA as load with its output held):

| Figure | Value |
|---|---|
| Reset pulse at zero error | 104.0 ps |
| Up minus down width at zero error | -2.2 ps |
| Path delays, ref to up and fb to dn | 152.7 ps and 153.6 ps, difference 0.9 ps |
| Static offset with the pump, out at 0.55, 0.85 and 1.15 V | -3.9, +1.8 and +3.1 ps |
| Gain, -20 to +20 ps | 1.32 |
| Gain, -200 to +200 ps | 1.06 |
| fb_clk at 90 MHz against 100 MHz | up on 55.0 %, dn on 0.9 % |
| Power, one zero-error cycle with the pump gates | 140 uW |

The static offset is the pin error (fb_clk minus ref) at which the net pump charge of one reference cycle is zero, so a positive offset means ref leads in lock. The gains are the slope of the up minus down width against the phase error. Both pulses are present down to zero error, so there is no dead zone.

The same deck at the slow corner (`--corner slow`, schematic) gave a reset pulse of 134.3 ps against the 150 ps limit, a path difference of 0.6 ps, a gain near zero of 1.37 and static offsets of -5.0, +0.3 and +5.5 ps.

## Open items

- The width gain near zero error is 1.32. In charge, the slope near zero is 0.366 fC/ps against a 248 uA pump, 1.47 times the nominal gain, which will raise the loop bandwidth near lock unless the model takes it from this bench (pfd-gain-near-zero.md).
- The offset changes by 7.0 ps from 0.55 to 1.15 V at tt and by 10.5 ps at slow. What part of that comes from the pump's match against out and what part from the switching edges has not been separated. The fast corner has not been run.
