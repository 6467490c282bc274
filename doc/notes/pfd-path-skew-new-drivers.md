# Path difference of 3.4 ps after the driver rework

- Seen: the first version of the separate upb driver, with the same 6/3 um second stage on both sides, gave up and down path delays of 150.3 and 153.6 ps, 3.4 ps apart, over the 3 ps budget (scratch copy of the bench deck, schematic, tt).
- Cause: with equal stages the down path is the slower one, partly from fb_clk's 5 ps slower edge and partly from the pump, whose up and down switches are of different types.
- Fix: the NMOS of up's second stage went to 2.6 um, which slows up's set edge, and the NMOS of upb's last stage to 5.5 um to keep upb's lead. The difference is now 0.9 ps (runs/pfd.tt.md, schematic).
