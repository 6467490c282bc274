# CML to CMOS converter

cml2cmos turns the buffer's differential swing into a rail-to-rail clock and drives one phase load. Six sit in the loop: clk0, clk180 (inputs swapped), clk90, clk270, the divider's converter and its dummy on the Q side. Each has its own 6-bit duty trim, set by the logic's successive-approximation search.

| Port | Function |
|---|---|
| inp, inn | from cml_buf, out is in phase with inp |
| out | phase clock |
| t0 to t5 | duty trim, CMOS levels, t5 is the MSB |
| vdd, vss | supply |

## Design

- Two equal CMOS inverters (2.4 um NMOS, 3.5 um PMOS) take inp and inn straight from the buffer. They trip at 0.84 V, inside the 0.56 to 1.26 V swing of each buffer output. Each input presents the same devices, so the buffer is loaded alike on both sides.
- A weak cross-coupled pair (0.42 um NMOS, 1 um PMOS) between the inverter outputs pa and pb holds them complementary. A stronger one adds hysteresis and delay (see cml2cmos-keeper-hysteresis.md).
- pb drives a two-stage driver (2.5/4 um, then 7/18 um) into the phase load of about 70 fF.
- The trim is a binary res_high_po ladder, 100 kohm for t0 down to 3.125 kohm for t5, whose common node has a Thevenin voltage of vdd·code/63. A 32.8 kohm resistor feeds that node into pb. A higher code pulls pb up for longer and gives a higher duty. The steps are linear by superposition and track vdd, because the bits are CMOS levels.
- The input NMOS width and the weak first-driver PMOS were chosen so that a trim step moves both edges by the same time, and the pulse centre stays put (see cml2cmos-centre-shift.md).

The cell has 12 MOSFETs and 7 resistors.

## Trim

| Code | t5 to t0 | Duty at tt |
|---|---|---|
| 0 | 000000 | 45.16 % |
| 31 | 011111 | 50.42 % |
| 32 | 100000 | 50.58 % (mid-scale) |
| 33 | 100001 | 50.74 % |
| 63 | 111111 | 55.27 % |

The step is 0.158 % around code 32. A scratch copy of the bench deck swept all 64 codes, and every step rose by 0.141 to 0.182 %. The range is ±5 % about code 32, which is the room left for buffer, converter and load offsets at the corners.

## Results

From runs/cml2cmos.tt.md (schematic, tt, the buffer driven at 0.8 V differential peak, clk0 loaded by three clkinv_2, 40 fF of wire, a duty_det and the iq_flop clock pin):

| Figure | Value |
|---|---|
| Delay, buffer crossing to out at vdd/2 | 148.8 ps rising, 150.8 ps falling |
| Rise and fall, 10 to 90 % | 55.5 ps, 54.0 ps |
| Pulse-centre shift, code 0 to 63 | -0.06 ps |
| Power at 3.2 GHz, loads charged through it | 1.43 mW |
| Input capacitance, large signal | 8.6 fF on inp, 7.8 fF on inn |

## Loading and quadrature

Every converter is the same cell, so their delays match only if their loads match. In a scratch copy of the bench deck without the iq_flop, clk0 came 1.83 ps earlier. The clock pin is about 8 fF of gate (a 2 um NMOS and four 0.84 um PMOS), so the delay moves by about 0.2 ps for each fF of load. The iq_flop clock pin on clk0 has no counterpart on clk180, and the d and dref pins on clk90 and clk270 are smaller, so the phases will need matching dummy loads to stay inside the 1.5° converter budget. The bench prints this as skew180_ps (-1.46 ps). Without the iq_flop it was +0.37 ps, from the two normal and one swapped converter on each buffer.

## Open items

- Only tt has been run. The duty at code 32 rests on the buffer common mode sitting near the input inverters' trip. In scratch copies of the bench deck, xrcm at 400 and 480 ohm (about ±48 mV of common mode) moved the duty at code 32 to 46.8 % and 54.0 %, which is 7.5 % per 100 mV. The ±5 % trim range therefore covers about ±65 mV between the two, and the corners have to show that it is enough.
- The tank swing moves the duty too. At code 32 it was 48.9 % at 0.6 V and 51.5 % at 1.0 V differential peak (scratch copies of the bench deck).
- The load balance between the four phases is a matter for the top level and the qbuf bench.
