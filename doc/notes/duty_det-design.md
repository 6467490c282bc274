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
- The midpoint copies the average network. xrt and xrb (40 kohm each) form a 20 kohm source at vdd/2 in place of xr1, followed by the same 16 kohm and two 0.2 pF capacitors. The comparator draws about 21 fC from each input at every clock edge, almost all of it common mode, and this moves avg and mid by about 100 mV peak to peak. With equal networks they move alike, and the difference stays within a few tenths of a millivolt at the sampling edge.
- The phase sees 20 kohm in parallel with 0.40 fF at 3.2 GHz (a scratch AC run of the cell), far below the 10 fF the converter was designed for.

The cell has 5 resistors and 4 MIM capacitors (400 um² of MIM), and no MOSFET.

## Results

From runs/duty_det.tt.md (schematic, tt). Each phase is driven by a clkinv_8 and a clkinv_16 from a pulse source, loaded by three clkinv_2 and 40 fF of wire, and read by a strongarm at 100 MHz.

| Figure | Value |
|---|---|
| avg - mid at 48.01, 50.00 and 52.04 % duty | -36.61, -0.73 and 36.08 mV |
| Slope | 18.02 mV per % of duty |
| Offset, referred to duty at the vdd/2 crossings | -0.044 % |
| Ripple of avg - mid before the sampling edge, peak to peak | 0.355 mV |
| Ripple of avg alone over the same 312.5 ps | 0.934 mV |
| Decisions at 48, 50 and 52 % | 0, 0, 1 (the 50 % phase is at 50.003 % and reads 0.73 mV low) |
| 0.2 % step (3.64 mV), time to stay within 0.9 mV | 22.1 ns |
| Power | 71.3 uW (28 uW from the phase, 40.5 uW from vdd) |

The ripple of avg alone is mostly the common-mode kick recovering, which mid carries as well. The comparator decides on the difference, so we hold the difference to the 0.9 mV (0.05 % of duty) ripple limit.

Settling is judged only in the reset half of each comparator cycle, from 1.5 ns after the falling clock edge to the next rising edge, because that is what the comparator decides on. While it evaluates, its own kick holds avg and mid about 0.6 mV apart, and it undoes that at reset.

## Use

- A trim step of 0.2 % settles well inside the 40 ns decision window. A larger step settles with the same 11 ns time constant, so the MSB step of the SAR (32 steps, 115 mV) needs about 60 ns to come within 0.5 mV. The logic should wait accordingly for the first bits.
- Each duty_det takes about 71 uW. Four of them and their comparators come to about 360 uW of the 0.7 mW kept for detectors and the monitor.

## Open items

- Only tt has been run. res_high_po and MIM move together at the corners, so the time constant moves by their product.
- The comparator offset has not been simulated. It adds to the -0.044 % seen here.
