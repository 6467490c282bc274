# Buffer output common mode sat too high for the converter

- Seen (scratch runs at tt): with the load resistors tied straight to vdd the outputs sat at 1.45 V, and the converter behind them could not pull its output up (its PMOS had only 0.3 V of gate drive).
- Cause: the common mode of a resistor-loaded pair is vdd less half the swing, so it can only come down by making the swing larger.
- Fix: a shared res_high_po (xrcm, 440 ohm) between vdd and the two loads sets the common mode at 0.93 V, while the 580 ohm loads set the 0.7 V swing on their own (runs/cml_buf.tt.md).
- Later: this was the first buffer, whose gates took the tank directly. At the oscillator's real common mode its tail left saturation (duty-tank-common-mode.md), and the present buffer couples the tank in through MIM and sets its own gate bias (cml_buf-design.md). runs/cml_buf.tt.md is the first buffer's record, runs/cml_buf.{tt,slow,fast}.txt the present one's.
