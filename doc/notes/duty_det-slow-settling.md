# Average settled too slowly after a trim step

- Seen: the first detector, with xr2 = 8 kohm and xc2 = 0.4 pF, settled after a 0.2 % step with a time constant of about 14 ns, and the first settling measure printed 45.6 ns against the 40 ns window.
- Cause: the slow time constant is about xr1 times the sum of both capacitors, and the large xc2 dominated it.
- Fix: xc2 is 0.2 pF and xr2 16 kohm. The ripple stays at 0.36 mV and the time constant drops to about 11 ns. The 0.2 % step now settles to 0.9 mV in 15 ns (runs/duty_det.tt.md).
