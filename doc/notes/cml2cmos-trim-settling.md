# Trim settled too slowly for the duty bench

- Seen: in a scratch deck that switched the trim from code 32 to 48 and read the duty over cycles 3 to 7 after the change, as the duty bench does, the duty came out 0.8 % short of its settled value at tt and 1.9 % short at slow, 27 and 40 % of the step.
- Cause: the first trim amplifier was a minimum inverter with 12 kohm of feedback. Its loop gain was about 1.2, so vtrim took about 0.5 ns to follow, and each gate then settled through 8 kohm and 49 fF. The logic waits several reference cycles per bit and would not see this, but the bench's shortcut assumes the phase has settled.
- Fix: the amplifier is three times wider with a third of the resistance, the coupling capacitors are 30 fF and the gate resistors 6.5 kohm (a 0.25 ns pole). The duty bench now runs each new code for ten cycles and reads the last four. In the same scratch deck the shortfall is then 0.02 to 0.03 % at tt and 0.2 % of a 6 % step at slow.
