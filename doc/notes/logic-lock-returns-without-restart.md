# Lock returns on a slipping loop when restart on loss is clear

- Seen: with CTRL's restart on loss clear and fb_clk 0.3 % slow after lock, lock_detect flags loss of lock and then declares lock again, three times within about 3000 reference cycles of the logic testbench (case "fb_clk 0.3 % slow after lock, no restart", runs/logic.tt.md).
- Cause: the lock criterion holds the running difference within one count for 256 cycles, which passes any error under 1/256 (0.39 %) when the window starts at a favourable phase. At 0.3 % the difference drifts 0.77 counts a window.
- Fix: open. The criterion is the one the plan fixes, and with restart on loss set (the reset value) the first loss restarts the search. With it clear, the sticky loss bit in STATUS stays set until it is written, so software can see the slip even while lock reads 1.
