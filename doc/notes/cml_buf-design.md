# Tank buffer

cml_buf sits on the tank nodes of one oscillator core and drives the three converters of that side. It is a resistor-loaded NMOS pair with a mirrored tail. The I and Q sides use the same cell, so both tanks see the same load.

| Port | Function |
|---|---|
| inp, inn | tank nodes (ip, in or qp, qn) |
| outp, outn | to the converters, outp in phase with inp |
| ibias | 50 uA from the bias block (ibias_cmli or ibias_cmlq) into the diode |
| vdd, vss | supply |

## Design

- The tail copies the 8 um diode 26 times, so 50 uA gives 1.15 mA. Both are nfet_01v8 at L = 0.35 um to keep the tail's saturation voltage near 0.15 V.
- The pair is nfet_01v8_lvt, 10 um in two fingers. At a 1.1 V tank common mode its gate drive leaves the tail at 0.24 V or more. We kept it narrow because it loads the tank directly.
- The tank swing (0.6 to 1.0 V differential peak) switches the pair fully, so the buffer works as a limiter. Its output swing is set by the 580 ohm loads and the tail current.
- A shared 440 ohm resistor above the loads sets the output common mode at 0.93 V, close to the 0.84 V trip of the converter's input inverters. The bias current is vdd over a res_high_po, so this drop follows vdd and the resistor corner.
- 20 fF of wire is placed on each output for the run to the three converters.

## Results

From runs/cml_buf.tt.md (schematic, tt, 0.8 V differential peak at 3.2 GHz behind 200 ohm a side, three converters with their loads):

| Figure | Value |
|---|---|
| Output swing, outp peak to peak | 0.70 V |
| Output common mode | 0.93 V |
| Gain, fundamental out over in | 0.93 |
| Gain, small signal at balance | 1.64 |
| Input capacitance, large signal | 13.9 fF |
| Input capacitance, small signal | 15.7 fF |
| Power, with the 50 uA reference | 2.23 mW |

The input capacitance is the one the tank sees on each node, in the form the VCO design should take. The cell has 4 MOSFETs, 3 resistors and 2 wire capacitors.

## Open items

- Only tt has been run. The tail headroom at slow (ss, 125 C) and the output common mode against the converter's trip at every corner have to be checked next.
- The tank's own common mode and swing come from netlists/qvco.spice once it exists. The bench assumes 1.1 V and 0.8 V.
