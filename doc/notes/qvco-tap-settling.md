# QVCO: varactor tap settling

- Seen: after a start the frequency drifted by 1.1 MHz over 30 ns, and local Kvco taken from a vctrl staircase with 12 ns steps read 10 to 20 % below the static value.
- Cause: the four section gates on each tap pump charge into the bias block's ladder when the swing or vctrl changes, and the 22 kohm tap recovers over about 20 ns.
- First fix: 5.2 pF of decoupling on vb0, vb1 and vb2 inside qvco_core, which held the taps to about 1 mV.

## Second pass

- Seen: with the 5.2 pF capacitors the taps still moved by 10 to 16 mV at a start and came back with a time constant near 40 ns, and the frequency with them (vco-bench-settling.md). The three capacitors move together against the ladder's 1.9 kohm to the rails, which is about 30 ns on its own.
- Fix: 0.25 pF on each tap, the ladder at 320 uA (1.6 kohm or less at each tap), and 9 kohm gate resistors. A tap now moves by up to 30 mV after a start or a 0.15 V step of vctrl, but it settles with the gates in 3 to 6 ns, and a vctrl staircase reads the static curve once each level has settled. The gate resistors load the tank a little more, about 8 % of its loss by hand.
