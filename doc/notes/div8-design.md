# Static divide-by-8

div8_static divides the divide-by-4 output (about 800 MHz) by eight and gives fb_clk to the detector and the logic. It is a ripple of three master-slave toggle flops, and every node is held statically, so it divides at any clock rate.

| Port | Function |
|---|---|
| clk | from div4_tspc out |
| out | fb_clk, clk/8 |
| rstb | asynchronous reset, active low, CMOS level. out is low while rstb = 0 |
| vdd, vss | supply |

## Design

- Each flop has a master that samples while its clock is low and a slave that copies the master on the rising edge. The master is a NOR on rst, an inverted copy of rstb, and the slave a NAND on rstb, so rstb = 0 forces every flop into its reset state with the clock running.
- The slave output is inverted (q1b, q2b) and drives the master input, which makes the flop toggle. The slave holds through a transmission gate from that inverter. The master holds through a weak keeper (0.42/1 um), which its strongly driven input overrides.
- The next flop is clocked by the slave NAND output and its inverted copy, which arrive one inverter apart, as in a flop with a local clock inverter.
- The last flop's inverter is the output. It is the same 6/3 um inverter as the reference buffer's output, and the NAND before it is three times the width of the others, so both detector inputs see similar edges.

The cell has 58 MOSFETs.

## Reset

While rstb = 0, out stays low. In reset every master output is low and every slave output q high, so each slave node is driven low through whichever of its two gates is open, whatever the level of its clock. No flop can toggle at the release. The first flop toggles on the first rising clk edge after the release, and out rises on the fourth, three clk periods and the ripple delay later. The first period is then exactly eight clk periods, so the first fb_clk edge is a true divided edge. The NAND masters of the first version left the slave nodes set against q, and out rose at the release (div8-start-after-release.md).

The release needs a recovery time before a rising clk edge, about 56 ps at tt, 74 ps at slow and 39 ps at fast (bisected to 2.5 ps in the bench). A release later than that leaves the edge uncounted, and the first toggle comes one clk period later. At the boundary itself the divider still takes the edge or leaves it whole: a scratch bisection at tt and slow down to 0.01 ps of release time gave only the two first-edge times, 4.196 or 5.446 ns after the clk edge at tt, and always a 10.0 ns first period. No short, lost or extra edge and no hang was seen.

## Results

From runs/div8_static.tt.md (schematic, clk at 800 MHz through two clkinv_2, load the detector's fb input and 20 fF of wire):

| Figure | tt | slow | fast |
|---|---|---|---|
| Division | 8 | 8 | 8 |
| Output duty | 49.7 % | 49.7 % | 49.8 % |
| out during reset and after it, clock running | 20 uV | 24 uV | 21 uV |
| rstb falling to out falling | 128 ps | 165 ps | 101 ps |
| Reset recovery before a clk edge | 55 to 57.5 ps | 72.5 to 75 ps | 37.5 to 40 ps |
| First period after release, every release case | 10.0 ns | 10.0 ns | 10.0 ns |
| First clk edge after release to out rising, edge taken | 3.36 clk periods | 3.48 | 3.27 |
| Power at 800 MHz | 102 uW | 92 uW | 114 uW |

The release cases are 1/8 and 5/8 of a period after a clock source edge, 20 and 5 ps before and after a clk edge at the pin, and five bisection points of the recovery window.
