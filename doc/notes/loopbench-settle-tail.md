# Settling run too short for the 150 uA pump

- Seen: with PUMP_DEFAULT at 8'b00_00_00_00 (code 0, 150 uA nominal in every band), the loop bench's settling run of 80 reference cycles held 23 cycles at tt and none at fast, against the 30 of row lock_settle. At fast the error was still at -30 ps after 79 cycles. The transistor runs of the same bench locked and shrank the step at both corners.
- Cause: the loop zero at 1/(R·C1), 1.25 Mrad/s at tt, leaves a real closed-loop pole near it, whose slow term has the opposite sign to the start error (model-loop.md). With code 0 the charge slope near zero is 228 uA at tt and 262 uA at fast, against 292 uA for code 1 in the earlier runs. The lower gain moves that pole away from the zero (1.47 against 1.41 Mrad/s at tt), so its term starts at 21 % of the start error instead of 14 %, and a 300 ps start puts about 60 ps on a term that decays with a time constant near 0.7 us. From donq/loop.py's step response at the lock point of 97.5 MHz, a 0.3 ns start stays outside 25 ps until cycle 34 at slow, 61 at tt (band 8, 68.7 MHz/V, C2 1.65 pF) and 76 at fast (band 12, 63.6 MHz/V, C2 1.85 pF). The settling run, which adds the vctrl criterion and the transistor pump's charge away from zero, entered the window for good at cycle 26 at slow, 56 at tt and 90 at fast.
- Fix: the settling run now lasts 160 reference cycles. We first tried 130, which held 73 cycles at tt, 103 at slow and 39 at fast, too close to 30 at fast. With 160 cycles it holds 104 cycles at tt, 134 at slow and 70 at fast (runs/loop.{tt,slow,fast}.txt, model and schematic). The longer run adds about 40 s of CPU a corner.
- Still open: a loop started 0.3 ns off lock needs up to 0.9 us to enter and hold a 25 ps window at this pump setting. Neither the pump code nor the filter was changed for it. The cold start is not held up, because lock_detect waits longer than that after loop closing. benches/tloop.sp drives cpsel with code 2 rather than PUMP_DEFAULT's code 0, so the all-transistor settling run does not see this tail.
