# Divider converter stopped at slow near 3.2 GHz

- Seen: the model bench's divider deck at slow, on the oscillator netlists of 05:41 (band 2 at 0.818 V, 3.197 GHz, the lock point of a 100 MHz reference), found the divider's cml2cmos output (trim code 32) stuck under 0.07 V. The tank swung 0.05 to 1.26 V on each node and the buffer outputs 0.60 to 1.34 V, but neither divclk nor clk0 at low trim codes switched. At tt and fast the same deck switched. In the loop bench at slow, fb_clk never rose in the first pass, so neither bench gave a figure at slow.
- Cause: cml_buf and cml2cmos were sized for a 1.1 V input common mode, while the retuned tank sits near 0.62 V. The buffer's tail left saturation and the converter's input inverters tripped above the buffer's output, which is worst at slow (duty-tank-common-mode.md).
- Fix: in the buffer and converter, which now follow the common mode of their own inputs through MIM coupling. On the final netlists the divider deck at slow runs band 2 at 0.808 V, with 1089 ps from the I tank to fb_clk, and clk0 switches at every trim code (13.5 % at code 0, 58.3 % at code 63). The model bench and the loop bench both complete at slow (runs/model.slow.txt, runs/loop.slow.txt). Nothing changed in the benches.
