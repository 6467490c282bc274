# Sense stage sampled too late

- Seen: a plain StrongARM with d and dref on its input pair changed its decision when the inputs crossed 45 ps after the clk0 edge (scratch deck, tt), more than twice the 20 ps allowed.
- Cause: the stage starts to decide only once clk0 is high enough to release the reset PMOS, well past vdd/2 on a 50 ps edge.
- Fix: each input passes an inverter that delays it by about the same time. Inverters with 0.3 um long devices put the point at 7 ps at tt but at 24 ps at ss and 125 °C. Minimum-length inverters, together with the keepers (iq_flop-weak-capture.md), keep it within about 15 ps of the edge at the corners tried.
