# Trim step grew fivefold from fast to slow

- Seen: the first converter's trim, a current from the resistor ladder into pb, gave 0.16 % of duty a step at tt, 0.31 to 0.41 % at slow and 0.08 to 0.10 % at fast (runs/cml2cmos.*.txt of that design). The fast corner's whole range was 45.6 to 51.9 %, which leaves no room for mismatch, and a slow step alone used half the duty budget.
- Cause: a current into the inverter's output shifts its crossing by the current over the inverter's transconductance. That transconductance falls by about half at ss and 125 C and rises at ff and -40 C, while the ladder current follows only the resistor corner.
- Fix: the trim moves the DC level of the MIM-coupled gate instead. The ladder feeds an inverting amplifier, a replica inverter fed back through res_high_po, whose output biases gb, so the shift is a resistor ratio times vdd/63 and the step is that shift over the buffer's slope. The step is now 0.20 % at tt, 0.13 % at fast and 0.40 % at slow (step_up_pct and step_down_pct, runs/cml2cmos.{tt,slow,fast}.txt). Slow stays larger because its three stages stretch a duty error, and its lowest codes fall away steeply (24.9 % at code 0). The trim does not use them, because the slow corner's duty at code 32 lies below 50 %.
- Open: the slow step is twice the 0.2 % kept for one trim step. duty_trimmed still holds at slow with the detector's offset included (49.35 to 50.47 %, runs/duty.slow.txt).
