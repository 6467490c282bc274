# Duty detectors remembered the operating point

- Seen: a first sweep of all 64 trim codes had steps of +0.83 % (17 to 18) and -0.50 % (20 to 21), with every neighbouring step near 0.17 %. clk180, which took the same code in that sweep, moved the same way.
- Cause: with both buffer outputs equal at the operating point, the keeper decides whether pb starts high or low, and the code tips it. The duty detectors then started their 12 ns average from 0 or from vdd, and during the 4 ns run their 20 kohm input drew up to 90 uA from the phase, which moved its edges.
- Fix: both benches start the detectors' averages at vdd/2 with .ic, where they settle in the loop. The repeated sweep has no such steps.
