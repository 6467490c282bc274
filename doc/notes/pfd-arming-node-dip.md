# Arming node dipped on every input edge

- Seen: at 200 ps of phase error the arming node of the lagging side started the reset 0.13 V lower than the leading side's, and the lagging pulse came out shorter. The width difference ran about 4 % above the phase error (scratch run, schematic, tt).
- Cause: the arming node was held low after a reset by a pull-down gated by the input and the state node. On each input edge that path conducted until the state node fell, and a weak pull-up then restored the node slowly.
- Fix: the arming node holds itself through its own sense inverter and a weak long-channel pair, so no path conducts at the input edge.
