# Start-up measure failed at the slow corner

- Seen: the bias bench printed no start-up time at the slow corner.
- Cause: the measure waited for ibias_vco to cross a fixed 95 uA, and at slow the current is 79.5 uA by design, because it is 0.472 vdd over a high res_high_po.
- Fix: the bench takes 95 % of each current's own DC value as the level.
