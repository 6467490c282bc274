# QVCO: varactor tap settling

- Seen: after a start the frequency drifted by 1.1 MHz over 30 ns, and local Kvco taken from a vctrl staircase with 12 ns steps read 10 to 20 % below the static value.
- Cause: the four section gates on each tap pump charge into the bias block's ladder when the swing or vctrl changes, and the 22 kohm tap recovers over about 20 ns.
- Fix: 5.2 pF of decoupling on vb0, vb1 and vb2 inside qvco_core, which holds the taps to about 1 mV. The drift after a start is now 0.1 MHz. The vco bench still takes each point from its own operating point, so that no tap settling enters the Kvco figures.
