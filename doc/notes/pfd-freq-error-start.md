# Frequency-error case showed down pulses

- Seen: with fb_clk at 90 MHz against a 100 MHz reference, dn was on 39 % of the time and up 4 % (scratch copy of the bench deck, schematic, tt).
- Cause: the divide-by-8 toggles on reset release when its clock is high, so fb_clk came first and each fb_clk edge was paired with the next reference edge. The run ended before the down pulses shrank to nothing and the up pulses took over.
- Fix: in that case the divider is released at 8.5 ns, just after the first reference edge, so the reference leads from the first cycle. The divide-by-8 has since stopped toggling at the release (div8-start-after-release.md), and the late release still makes the reference lead.
