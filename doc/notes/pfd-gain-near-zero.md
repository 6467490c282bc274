# Detector gain near zero phase error

- Seen: with the first output drivers, the difference of the up and down widths grew 1.40 times as fast as the phase error between -20 and +20 ps, and 1.07 times between -200 and +200 ps (the earlier version of runs/pfd.tt.md).
- Cause: with a 108 ps reset, the lagging side's internal nodes and output have not settled when the reset arrives, so its pulse comes out a few ps short. Each output drives a pump switch gate of about 25 fF, which keeps the output stages slow.
- Fix: only in part. The arming keeper (pfd-arming-node-dip.md) and a buffer stage between the state node and the output drivers reduced the effect. Over the sizings tried with the pump load (scratch runs, schematic, tt), the slope ran from 1.55 at a 100 ps reset to 1.11 at 137 ps, and the reset at tt cannot go much above 108 ps without breaking the 150 ps limit at slow (pfd-slow-reset-over-limit.md). With the separate upb and dnb drivers and the wider reset devices (pfd-static-offset.md), the slopes are 1.32 and 1.06 at a 104 ps reset, and the net pump charge near zero error changes by 0.366 fC/ps, 1.47 times the 248 uA pump current (runs/pfd.tt.md). Open.
