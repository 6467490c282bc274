# Reset pulse over its limit at slow

- Seen: with the reset NOR's PMOS at 1.6 um, the bench at the slow corner gave a 152.8 ps reset pulse and 3.4 ps between the up and down path delays (`--corner slow`, schematic). At tt the pulse was 112 ps.
- Cause: the three-gate reset loop slows by about 1.37 times at ss, 1.71 V and 125 C, and fb_clk's edge was 12 ps slower than ref's there.
- Fix: the NOR's PMOS went to 1.8 um and the divide-by-8's last NAND to 2.4 um. At slow the pulse came to 148.8 ps and the path difference to 2.8 ps. At tt the pulse was 108 ps, and the gain near zero rose from 1.34 to 1.40 (pfd-gain-near-zero.md). The wider reset devices of the later driver rework (pfd-static-offset.md) bring the slow pulse to 134.3 ps (runs/pfd.tt.md).
