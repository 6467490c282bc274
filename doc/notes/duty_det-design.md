# Duty detector

duty_det averages one output phase with a two-pole RC filter and sets it beside a midpoint of vdd, and a strongarm compares the two once per reference cycle. The average is duty times vdd and the midpoint is vdd/2, so the comparison tracks the supply and needs no reference.

| Port | Function |
|---|---|
| clk | the phase, rail to rail at 3.2 GHz |
| avg | average of clk, to strongarm inp |
| mid | vdd/2, to strongarm inn |
| vdd, vss | supply |

## Design

- The average is xr1 (20 kohm) into xc1 (0.2 pF), then xr2 (16 kohm) into xc2 (0.2 pF). All resistors are res_high_po 0.35 um wide and all capacitors are cap_mim_m3_1 10 x 10 um.
- The second pole costs little settling time, because a 0.2 pF xc2 adds only a little to what xr1 has to charge. The slow time constant is about 11 ns (from the step response) and the 3.2 GHz ripple between avg and mid is 0.35 mV peak to peak.
- The midpoint copies the average network. xrt (40.3 kohm) and xrb (39.6 kohm) form a 20 kohm source in place of xr1, followed by the same 16 kohm and two 0.2 pF capacitors. The comparator draws about 23 fC from each input at every clock edge, almost all of it common mode. With equal networks avg and mid move alike, and the difference stays within a few tenths of a millivolt at the sampling edge.
- The midpoint sits at 0.4957 of vdd, 0.43 % below half. With the converter's own edges the mean of a phase lies 0.56 % (tt), 0.59 % (slow) and 0.60 % (fast) of duty below its duty at the vdd/2 crossings (edge_offset_pct, runs/cml2cmos.*.txt). The comparator therefore turns at a crossing duty of about 50.1 to 50.2 %, half a trim step above 50 %, so that the trim's residue of up to one step is centred on 50 % (see duty-detector-edge-offset.md).
- The phase sees 20 kohm in parallel with 0.40 fF at 3.2 GHz (a scratch AC run of the cell), far below the 10 fF the converter was designed for.

The cell has 5 resistors and 4 MIM capacitors (400 um² of MIM), and no MOSFET.

## Results

From runs/duty_det.tt.txt, runs/duty_det.slow.txt and runs/duty_det.fast.txt (schematic). Each phase is driven by a clkinv_8 from a pulse source, loaded by three clkinv_2 and 40 fF of wire, and read by a strongarm at 100 MHz. The clkinv_8's edges are not the converter's, so the edge part of the offset below differs from the one the duty bench sees.

| Figure | tt | slow | fast |
|---|---|---|---|
| Slope, mV per % of duty | 16.44 | 15.27 | 17.36 |
| Offset at the vdd/2 crossings (offset_pct) | +0.28 % | +1.03 % | -0.10 % |
| of which the midpoint and detector (offset_detector_pct) | +0.47 % | +0.48 % | +0.45 % |
| of which the clkinv_8's edges (offset_edges_pct) | -0.20 % | +0.46 % | -0.54 % |
| Ripple of avg - mid before the sampling edge | 0.30 mV | 0.15 mV | 0.54 mV |
| Step of about 0.3 %, time to stay within 0.9 mV | 20.7 ns | 22.6 ns | 3 ns |
| Power | 67.4 uW | 47.8 uW | 89.6 uW |

The midpoint and detector part is the 0.43 % designed into the divider plus about 0.04 % of the detector's own. The comparator decides on the difference of avg and mid, so we hold the difference to the 0.9 mV (0.05 % of duty) ripple limit.

Settling is judged only in the reset half of each comparator cycle, from 1.5 ns after the falling clock edge to the next rising edge, because that is what the comparator decides on. The larger comparator's kick takes longer to leave the 0.2 pF than the first design's did (13 ns at tt). At fast the bench reads 3 ns for a 2.4 mV step, which is shorter than the 11 ns time constant allows and has not been explained; the first design read 12.8 ns there.

## Use

- duty_sar leaves 16 reference cycles (160 ns or more) for each bit, which covers the MSB step of 32 codes with the 11 ns time constant.
- Each duty_det takes about 70 uW at tt. Four of them and their comparators come to about 450 uW of the 0.7 mW kept for detectors and the monitor.
