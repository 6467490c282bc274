# Whole-IP operating point at fast

- Seen: with the widened converter that was later withdrawn (cml2cmos-widened-operating-point.md), the model bench's filter deck at fast, which solves the operating point of the whole IP for its ac sweep, stopped with "out of range for cosh" in a varactor. Dynamic gmin, true gmin and source stepping had all failed, and ngspice's transient operating point overflowed the varactor model. With the first converter the same deck also failed every stepping method, but its transient operating point converged.
- Cause: numerics, not the circuit. The oscillator's rest point is the unstable middle of two cross-coupled pairs, and the varactor model's series resistance has a corner that throws Newton iterates far out (qvco-varactor-convergence.md).
- Fix: every deck of benches/model.py gets one last run (run_deck in donq/command.py, with gmin_retry) with .options gmin=1e-10 when the varactor model overflows. In a scratch copy of the fast filter deck this converged and gave the same C2 to six digits as the first converter's deck without it.
- The retry stays with the first converter as a guard. Whether it fires in a run is seen in the deck's log, and the record says so where it did.
