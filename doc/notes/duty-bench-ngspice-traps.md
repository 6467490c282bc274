# ngspice traps met while building the duty bench

Each of these cost a run or more. The duty deck and the spur bench now work around all of them.

- `.if` in a deck that loads the kit's continuous models fails the parse with undefined parameters (rrdl, cp1f and others), even when the condition touches none of them. A deck can't switch between two circuits that way, and signoff refuses `.lib` sections in a deck. The oscillator run of the duty bench is therefore a deck of its own, written by benches/duty.py.
- A deck that loads another through `source` runs that deck's control block again. The duty deck includes itself for each decision, so its control block is guarded by a variable. The included deck's first line is read as a netlist line, so the deck that benches/duty.py writes starts with a comment.
- In the duty circuit `stop when time = X` never fired, although it does in small decks. The analysis ran to its end, and a `resume` after that left the circuit at time 0 with every node at 0 V, so wrnodev wrote zeros. We use `stop when time > X` and delete the breakpoint before resuming.
- With KLU and `uic`, an `.ic` on a node that joins two voltage sources in series aborted the run ("KLU mode cannot create a new element"), and the deck went on to print figures from the part it had run. The tank sources are single B-sources, and each run is checked for reaching its end time before any figure is printed.
- A vector made by `let` after a run lives in that run's plot, and the next transient hides it. Vectors that must last are made in the constant plot before the first run, and later `let` lines update them in place.
- `$name$p` does not substitute twice, so per-phase values are vectors named with the phase (`duty_$p`) and read back through a plain vector before `echo`.
- The oscillator run first started from an .ic of 20 mV across the I tank. With a 0.1 ps first step two of eight slow seeds failed on that step ("out of range for cosh" in a varactor), and with a 1 ps step one of eight still failed once the core was retuned. It now starts as the vco bench does, from a 50 fC kick into ip and a 0.3 fs first step, and every seed runs at all three corners (runs/duty.{tt,slow,fast}.txt).
