# Bench source hid the low monitor's behaviour

- Seen: with the larger input pair, a comparator at a 0.55 V common mode behind 20 kohm alone decided 0 for every difference up to +19 mV at tt. Its gates were kicked down from 0.55 to 0.35 V at the clock edge and recovered with a 4 ns time constant, so the pair stayed off for most of the evaluation.
- Cause: 20 kohm with nothing at the node is a weaker source than any the comparator has. duty_det's output carries 0.2 pF (xc2, xc2m), and the monitor's inputs carry C2 (0.9 pF) and the vctrl_ref taps (1 pF).
- Fix: the strongarm bench drives each input through 20 kohm and 0.2 pF, the weakest real source. The low monitor case at 0.55 V then decides in 1.6 to 4.5 ns over the three corners, the first decision after start being the slowest, inside the 5 ns the clock is high. A source with 0.2 pF keeps some of each decision's kick for the next one 10 ns later, so the bench's sequence uses 4 and 8 mV steps, and the offset search reads the third of three decisions at each trial level.
