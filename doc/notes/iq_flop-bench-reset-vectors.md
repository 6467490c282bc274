# Bench figures went blank after a rerun

- Seen: the phase-order figures printed empty, and the bisection failed with "RHS invalid", once the deck reran the transient with alterparam and reset.
- Cause: vectors made with let after a run belong to that run's plot and are gone after the next reset. Separately, ngspice rejects an .ic with a parameter on a node inside a subcircuit.
- Fix: every vector the loop carries is made before the first run, in the constant plot, and the starting state is set on the top-level net q only.
