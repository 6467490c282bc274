# Pin spacing at the core edge in the stock flow

- Seen: in the first run of the stock flow on flow/config.mk (CORE_UTILIZATION 40, default CORE_MARGIN of 1 um, die 193.4 um square), detailed routing still held four met3 spacing violations in its report of iteration 15. Each was between VDD and a pin on the right edge (band[0], cpsel[0], wdata[6], rdata[7]), 0.21 um apart at x = 192.15 to 192.36 um. The run was stopped in its 16th iteration.
- Cause: the core ended at x = 192.28 um. VDD has met3 only in the via stacks from the met4 stripes down to the met1 rails, so the grid's last stripe lay at the core edge, and its met3 landings came within 0.21 um of the met3 pins that the pin placer puts at the die edge.
- Fix: CORE_MARGIN = 5 in flow/config.mk, so the pins sit 5 um clear of the core and its grid. In the next run detailed routing ended with no violation.
