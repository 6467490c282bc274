# Varactor overflow in the first time steps

- Seen: on the retuned oscillator at slow, the one-point staircase of band 8 at 0.85 V found its operating point and then stopped with "-1002.22 out of range for cosh" in the first steps of the transient. The same deck ran through with a first step of 0.03 ps, 0.01 ps or 1 ps, and failed only at 0.1 ps. Other bands failed the same way at other first steps.
- Cause: the cap_var_lvt model evaluates a cosh of its terminal voltages, and a Newton iterate far from the solution in the first steps overflows it. Which first step lands there is a matter of numerics, not of the circuit.
- Fix: every deck with varactors runs again with the next first step of 0.03, 0.1 and 1 ps when, and only when, ngspice stops on this overflow. The log of the last attempt is kept. A deck that fails in any other way fails the bench at once. The retry lives in one place, run_deck in donq/command.py, which the model and loop benches, the cold start, the noise budget and the duty and spur benches all use; the model bench once had a copy of its own that tried 0.1 ps first.
- Not fixed at its root: the start itself is still numerically fragile, and the retry only steps round it. The model and loop benches at tt gave the same figures with the shared runner (build/work/coord runs, 2026-12-21), and no deck there needed the gmin attempt.
