# Tank buffer

cml_buf sits on the tank nodes of one oscillator core and drives the three converters of that side. It is a resistor-loaded NMOS pair with a mirrored tail, and the tank comes in through MIM. The I and Q sides use the same cell, so both tanks see the same load.

| Port | Function |
|---|---|
| inp, inn | tank nodes (ip, in or qp, qn) |
| outp, outn | to the converters, outp in phase with inp |
| ibias | 50 uA from the bias block (ibias_cmli or ibias_cmlq) |
| vdd, vss | supply |

## Design

- The tank nodes of the retuned oscillator average 0.68 to 0.70 V and swing 0.53 to 0.75 V on each node, with 0.04 to 0.25 V of common-mode second harmonic (runs/duty.{tt,slow,fast}.txt). Earlier cores ran from 0.62 to 0.74 V with up to 0.34 V of second harmonic. We couple each node in through 60 fF of MIM and bias the gates from the buffer's own reference, so neither the buffer's output nor its tail headroom follows the tank's common mode.
- ibias flows through a 6.9 kohm res_high_po into the 4/0.5 um diode. The top of that resistor, about 1.2 V, biases both gates through 14 kohm. The gates therefore sit a diode drop plus about 0.35 V above ground at every corner, which leaves the tail 0.24 V or more at its lowest.
- The tail is 26 copies of the diode (1.3 mA at tt) at L = 0.5 um. The longer tail holds its current better across the cycle than the earlier 0.35 um one.
- The pair is nfet_01v8_lvt, 12/0.15 um. About 1 V of differential reaches its gates, so it switches fully and the buffer limits.
- A shared 257 ohm res_high_po sits above the two 736 ohm loads. The output swings 0.8 V peak to peak about 1.0 V. The converters couple their inputs through MIM, so this common mode only has to keep the pair out of deep triode.
- The gate bias settles with a pole near 1 ns. A bench that starts the tank at full swing must start it where the second harmonic crosses zero (see cml_buf-coupling-start.md).

The cell has 4 MOSFETs, 5 resistors, 2 MIM capacitors and 2 wire capacitors.

## Results

From runs/cml_buf.tt.txt, runs/cml_buf.slow.txt and runs/cml_buf.fast.txt (schematic). The tank is driven with a waveform that an earlier run of the oscillator gave at tt in the duty bench (mean 0.626 V, 0.658 V on each node, 0.151 V of second harmonic) behind 200 ohm a side, and the buffer carries three converters with their loads. The retuned oscillator gives 0.68 V, 0.63 V and 0.11 V at tt (runs/duty.tt.txt), inside the range the bench sweeps.

| Figure | tt | slow | fast |
|---|---|---|---|
| Input capacitance, large signal (cin_ff) | 13.6 fF | 13.5 fF | 13.7 fF |
| Input capacitance, small signal | 15.5 fF | 15.3 fF | 15.3 fF |
| Output swing, outp peak to peak | 0.80 V | 0.73 V | 0.87 V |
| Output common mode | 1.00 V | 0.98 V | 1.04 V |
| Lowest tail voltage | 0.28 V | 0.24 V | 0.34 V |
| Power, with the 50 uA reference | 2.38 mW | 1.76 mW | 3.17 mW |
| Output common-mode change, tank mean 0.6 to 1.0 V and second harmonic 0 to 0.34 V | 15.5 mV | 21.2 mV | 10.9 mV |
| Duty change at the output's differential crossings, same three runs | 0.034 % | 0.058 % | 0.027 % |

The earlier buffer loaded each tank node with 13.9 fF large-signal at its own bench (a 1.1 V sinusoid), so the oscillator sees 2 % less. Both tanks carry the same cell.

At tt the two buffers take 4.8 mW against the 6 mW allowed for CML.
