# Output toggled at the reset release

- Seen: released from rstb = 0 at four phases of clk, out rose within about 150 ps of the release and the first period came out 6.0 to 7.0 ns instead of 10 ns at 800 MHz (scratch run of the release case against the previous netlist, schematic, tt). In the loop bench the first fb_clk edge came 0.1 ns after the 4 ns release (runs/swap_div.tt.txt).
- Cause: in reset the master NAND held its output high while the slave NAND held q high. The slave node follows the master while the flop's clock is high, so the node disagreed with q. The second and third flops are clocked by q1 and q2, which are high in reset, so both toggled at the release, and the first flop did too whenever clk was high.
- Fix: the masters are NORs on an inverted rstb, so in reset the master output is low and the slave node is driven low from both sides. Every flop now first toggles on a clock edge. out rises on the fourth rising clk edge after the release and the first period is 10.0 ns at all four phases (runs/div8_static.tt.md, schematic). The reset inverter adds two devices.
