# Bench driver collapsed at ss and 125 °C

- Seen: with each phase driven by a clkinv_4 and a clkinv_16, clk0 swung only from 0 to 1.55 V at ss and 125 °C with edges near 100 ps, and a plain StrongARM flop read Q ahead when I was ahead.
- Cause: the clkinv_4 could not drive the clkinv_16 input at 3.2 GHz at that corner, so the stand-in for the converter was too weak rather than the flop.
- Fix: the first stage is a clkinv_8. The phases then swing rail to rail with edges near 50 ps at ss and 125 °C, and both the iq_flop and duty_det benches use this driver.
