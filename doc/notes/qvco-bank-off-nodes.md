# QVCO: floating bank switch nodes

- Seen: with the switch nodes of an off bank bit left floating (pull-down only when on), the nodes swung to -0.7 V and their DC level crept upward for over 20 ns. The frequency crept with it.
- Cause: the 0.8 V single-ended tank swing couples almost fully through the bank capacitor, so the off switch and the pull-down conduct on every negative peak and pump the node slowly.
- Fix: each switch node is biased to its own tank node through 100 kohm, so the off node swings around the tank common mode and never reaches vss. The switch is lvt because its nodes now sit at the tank common mode, near 0.7 V in oscillation.

## Second pass

- Seen: at slow the lowest bands, with most bank bits on, still drifted by about 0.1 MHz a nanosecond 18 ns after a start, and the vco bench's settled remainder there ran up to 5 MHz.
- Cause: a start moves the tank common mode by about 0.1 V, and the switch nodes follow it through 100 kohm and up to 150 fF, a time constant near 20 ns at slow.
- Fix: 25 kohm. The nodes now follow in about 5 ns. The resistor sits across its bank capacitor, whose impedance at 3 GHz is under 3 kohm even for the LSB, so it adds no measurable loss. With the same capacitor sizes the bands rose by about 3 % and local Kvco by about 20 % when the resistors changed, and the fixed capacitor and the bank were sized again afterwards. We did not separate the cause of that shift.
