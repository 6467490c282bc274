# Settling measure read the comparator's own kick

- Seen: after the driver change the bench printed 36.8 ns of settling for the same circuit that had settled in 22 ns, and at the slow corner the step read 2.4 mV for a 0.32 % step.
- Cause: the comparator holds avg and mid about 0.6 mV apart while it evaluates, with a sign that follows its decision, and this crossed the band long after the average had settled. At the slow corner the 50 % phase had not settled from its 1.8 V starting values by the time the step came.
- Fix: settling is read only in the reset half of each comparator cycle, which is what the next decision sees, and the step is read against an identical phase without the step, so that the start-up of both cancels.
