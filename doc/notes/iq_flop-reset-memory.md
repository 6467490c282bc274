# Reset too weak at ss and 125 °C

- Seen: with 0.42 um reset PMOS, rp began the next evaluation at 1.42 V after a 0 decision at ss and 125 °C. In another trial, with the input drains left unreset to lighten the load, the decision at a fixed skew near the flip drifted from 0 to 1 over six edges at tt.
- Cause: the reset could not recharge rn and rp in the 156 ps that clk0 is low, and unreset input drains carried charge from one cycle to the next.
- Fix: all four internal nodes are reset by 0.84 um PMOS. In scratch runs rn and rp start each evaluation within 20 mV of vdd at ss and 125 °C, and q stays the same over six edges.
