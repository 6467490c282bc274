# Dummy I/Q flop clock pin

iq_flop hangs its clock pin on clk0 alone, which delayed clk0 by 1.83 ps (2.1°) against the other phases in the cml2cmos bench (cml2cmos-design.md). iq_dummy puts an equal clock pin on clk90, clk180 and clk270.

| Port | Function |
|---|---|
| clk | the phase it loads |
| vdd, vss | supply |

## Design

The charge a gate draws between two settled states depends only on its terminal voltages in those states, because the kit's MOSFET model conserves charge. The dummy therefore copies the six iq_flop devices whose gates sit on clk (xtail, the four reset PMOS and the equaliser xeq, same sizes and junction areas) and gives their drains the levels they settle to in iq_flop:

- rn, xp and xn are pulled to vdd while clk is low and fall to vss while it is high. In the dummy one node (sense) stands for all three, and a copy of the 1 um input device with its gate at vdd discharges it into tail.
- rp, the losing side for I ahead, stays at vdd, so the fourth reset device has its drain on vdd, and the copy of xeq lies between sense and vdd. With Q ahead rn and rp swap roles, and since xrsn and xrsp are the same size and xeq is symmetric the pin charge does not change.
- tail rises to about a threshold below vdd while clk is low, through the always-on input device, as it does through the input and keeper devices in iq_flop.

The cell has 7 MOSFETs, against 28 in iq_flop. netlists/donq.spice places one on each of clk90, clk180 and clk270 (xiqdum90, xiqdum180, xiqdum270), which adds 21 MOSFETs to the top level.

## Results

benches/iq_dummy.sp drives the four phases from pulse sources through a clkinv_4 and a clkinv_8, loads each with the phase load set (loads-phase.md), and integrates the current into the iq_flop clock pin on clk0 and into the dummy on clk180 over each half cycle. A half cycle starts 40 ps before the pin crosses vdd/2, and the first whole cycle after 1.4 ns is read. charge_ratio is the dummy's charge over the flop's, for whichever edge gives the ratio farther from 1. All figures are from the schematic (runs/iq_dummy.{tt,slow,fast}.txt, commit db4ddda).

| Corner | Flop, rising (fC) | Dummy, rising (fC) | charge_ratio |
|---|---|---|---|
| tt | 11.28 | 11.41 | 1.011 |
| slow | 8.02 | 8.27 | 1.032 |
| fast | 13.39 | 13.43 | 1.003 |

The falling edges give the same charges with opposite sign, within 0.01 fC.

## Slow corner

At slow the dummy draws 3.2 % more than the flop. In a scratch copy of the slow run (before xeq), iq_flop had not settled by the end of either clock phase: 40 ps before clk falls, rn was still at 0.52 V, xn at 0.57 V and rp at 1.46 V, and 40 ps before clk rises, rn was back only to 1.47 V. The dummy's nodes reach the rails in both phases. The 0.25 fC difference is about 0.15 fF, or 0.03 ps of delay on a cml2cmos output, so the dummy stays as it is.
