# I/Q sense-amplifier flop

iq_flop tells the logic whether I leads Q. It samples d = clk270 against dref = clk90 on the rising edge of clk = clk0, and q = vdd means I leads. With I ahead, clk270 is high and clk90 low at the clk0 edge, and the two cross 78 ps later. With Q ahead they crossed 78 ps before the edge. A flop that samples within 20 ps of the edge tells the two apart with margin, where a master-slave flop, needing about 100 ps of setup, cannot.

| Port | Function |
|---|---|
| clk | clk0, rail to rail at 3.2 GHz |
| d | clk270 |
| dref | clk90 |
| q | vdd when d > dref at the rising clk edge, held until the next edge |
| vdd, vss | supply |

## Design

- The sense stage is a StrongARM with a 2 um tail, a 1 um input pair and 0.84 um cross-coupled pairs. At 3.2 GHz it has 156 ps to decide and 156 ps to reset, and 0.84 um PMOS reset all four internal nodes in that time at ss and 125 °C.
- A minimum PMOS (xeq, 0.42 um) joins rn and rp while clk is low. At ss, 1.71 V and -40 °C the reset PMOS bring the losing side of the last decision back only to about 1.5 V in a 156 ps low time, and without xeq that imbalance decided the next evaluation whatever the inputs (iq-check-cold-mismatch.md).
- Each input passes a minimum inverter and drives the far side of the pair. A plain StrongARM starts to decide only once clk0 has risen well past vdd/2 and released the reset devices, so it sampled some 45 ps after the edge. The inverter delays the inputs by about the same time and brings the sampling point to within a few picoseconds of the edge (iq_flop-late-sampling.md).
- The inputs cross again soon after the decision and turn off the winning input device. Two keepers, each gated by the losing side, hold the winning side down so that rn or rp always reaches the rail (iq_flop-weak-capture.md).
- rn and rp drive inverters with a high threshold, and these set an SR latch of two weak inverters through 2 um pull-downs. The latch holds q between edges and loads rn and rp the same whatever it holds.

The cell has 28 MOSFETs. That is eight more than the 20 planned, for the input inverters, the keepers, the output inverters and xeq, each of which was needed at one corner or another.

| Pin | Load (charge over swing, scratch deck at tt) |
|---|---|
| clk | 6.8 fF |
| d, dref | 1.6 fF each |

clk180 carries none of this, so the four phases need matching dummy loads to keep their delays equal (see cml2cmos-design.md, loading and quadrature).

## Results

From runs/iq_flop.tt.txt, runs/iq_flop.slow.txt and runs/iq_flop.fast.txt (schematic, commit db4ddda). Four phases come from kit inverters driven by pulse sources, each with the serializer load and a duty_det, and q drives an inverter in place of the synchroniser.

| Figure | tt | slow | fast |
|---|---|---|---|
| q with I ahead (lead = +78 ps), starting from q = 0 | 1 | 1 | 1 |
| q with Q ahead (lead = -78 ps), starting from q = vdd | 0 | 0 | 0 |
| Sampling point, from clk0 at vdd/2 to the d and dref crossing, q starting low and high | 3.5, 0.4 ps | 14.0, -6.8 ps | -2.1, -2.1 ps |
| Aperture (distance of the sampling point from the edge) | 3.5 ps | 14.0 ps | 2.1 ps |
| Decision time, clk0 at vdd/2 to rnb at vdd/2 | 101 ps | 135 ps | 75 ps |
| Power at 3.2 GHz | 247 uW | 215 uW | 265 uW |

The sampling point is found by bisection on the skew of clk90 and clk270 against clk0, to 0.6 ps, reading q at the fifth clk0 edge. It is found twice, with q starting low and high, so that a latch which fails to capture a weak decision shows up as two different points. Before xeq the slow corner gave 9.2 and 6.2 ps and a decision time of 123 ps (runs/iq_flop.slow.txt as of commit 056ad80, recorded 2026-12-21): xeq is still on while clk0 rises through the PMOS threshold and holds rn and rp together at the start of each evaluation.

In the I-lead check the phases come from the converters. The iq_check bench reads I ahead at every corner and crossing with the eight mismatch samples, where clk0 is high 38.9 to 58.1 % of the cycle (runs/iq_check.samples.txt).

## Open items

- At the slow corner the decision takes 135 ps of the 156 ps that clk0 is high at 50 % duty, a margin of about 21 ps.
- The bench's phases come from kit inverters, not from cml2cmos. The sampling point moves with the clk0 edge rate.
- The flop runs for as long as clk0 does, at 247 uW at tt.
