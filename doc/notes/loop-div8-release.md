# First feedback edge too early after reset

With the transistor div8_static in the behavioural loop (swap_div), the run never held lock (hold_cycles 0, runs/swap_div.tt.txt). div8_static's output rose right at the release of rstb, and its first period came out 7.0 to 7.2 ns instead of 10.26 ns. The first pass of the bench then placed the reference against a false edge, so the loop started several hundred picoseconds off instead of 0.3 ns, and slipped.

The reset left the slave nodes of each flop free. Every node of each flop is now set in reset, so the first rising edge comes a whole number of input periods after release (doc/notes/div8-*.md, runs/div8_static.tt.md).
