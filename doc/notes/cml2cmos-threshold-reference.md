# Converter tripped at a fixed level, not at the buffer's crossing

- Seen: the duty bench put the converters at 18 to 47 % at code 32 (doc/notes/duty-tank-common-mode.md). With a MIM-coupled buffer in scratch runs, the output common mode still moved from 0.83 V at slow to 1.03 V at fast, and the converters' duty at code 32 went from 58 % at slow to 45 % at fast, with the trim at fast unable to reach 50 %.
- Cause: the input inverters took the buffer outputs directly, so each switched where its output crossed the inverter's own trip point (0.84 to 0.88 V). Any difference between that trip point and the buffer's common mode moved the duty by about 7.5 % per 100 mV, and the buffer's common mode follows its current and load resistors, not the inverters' thresholds. The inverter trip point stays within about 20 mV over the three corners while vdd/2 moves by 90 mV, so a divider from vdd would not track it either.
- Fix: both inputs come in through 30 fF of MIM. Each inverter's gate is biased at the trip point of a replica inverter (the trim amplifier), so it switches about the mean of its buffer output. The cml2cmos bench then reads 50.0 % at tt, 46.9 % at slow and 50.4 % at fast at code 32 (runs/cml2cmos.{tt,slow,fast}.txt), and the buffer's output crossings move by under 0.06 % of duty for a tank mean of 0.6 to 1.0 V (cross_duty_spread_pct, runs/cml_buf.{tt,slow,fast}.txt).
