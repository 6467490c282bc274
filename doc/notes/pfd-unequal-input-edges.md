# Unequal edges on the detector inputs

- Seen: the reference buffer gave 96 ps edges on ref and the divide-by-8 gave 185 ps on fb_clk (10 to 90 %). With a kit inv_6 as fb driver, the bench showed 4.2 ps between the up and down path delays (scratch runs, schematic, tt).
- Cause: the detector's input stage switches well below vdd/2, so a slower edge reaches it earlier or later than its 50 % point suggests.
- Fix: the reference buffer and the divide-by-8 end in the same 6/3 um inverter, the divide-by-8's last NAND drives it at three times the width of the others, and the bench takes fb_clk from the divide-by-8 itself. The edges are now 70 and 75 ps (runs/pfd.tt.md).
