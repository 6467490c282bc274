# Behavioural pump charge came in whole time steps

- Seen: the first behavioural loop locked, but the pump delivered exactly 6.000 fC per reference cycle for ten cycles while the phase error moved from -26 to -24 ps, then jumped, and vctrl kicked by 0.7 mV every 32 or so cycles.
- Cause: the PFD latches and the tanh thresholds in front of the pump switched in about 5 ps, below the 6 ps step, so trap saw each current edge as one step and the charge was a multiple of 250 uA × 6 ps.
- Fix: every edge on the rising path of pfd_beh now takes 20 ps or more, up and dn follow the latch states linearly, and cp_beh reads them with a 0.25 V wide threshold. With fb from a smooth source off the time grid, the net charge now follows the offset in 0.5 ps steps, and the static offset is 0.04 ps (0.14 ps with div's own edge).
