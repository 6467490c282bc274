# Converter duty with the oscillator driving the buffer

The model bench steps the trim of the clk0 converter through eight codes from 0 to 63, with the transistor oscillator driving cml_buf, the clk0 and clk180 converters carrying their phase loads and the divider's converter driving div4_tspc. A line through the codes at which clk0 switches goes to the cold start as the duty against trim code of every phase.

- Seen: on the oscillator of 05:41 with the first converters, clk0 ran from 22.7 % at code 0 to 38.7 % at code 63 at tt, and neither clk0 at low codes nor the divider's converter switched at slow (model-slow-divider-clock.md). No code reached 50 %, so the cold start's trims all ended at 63.
- Cause: the buffer and converter were sized for a 1.1 V input common mode against the tank's 0.62 V (duty-tank-common-mode.md).
- Fix: in the buffer and converter. On the final netlists the model bench reads:

| Corner | Code 0 (%) | Code 36 (%) | Code 63 (%) | Line at code 0 (%) | Step (% a code) | Worst distance from the line (%) | Cold-start trims |
|---|---|---|---|---|---|---|---|
| tt | 43.31 | 50.77 | 56.15 | 43.41 | 0.203 | 0.10 | 32 |
| slow | 13.51 | 47.56 | 58.34 | 21.41 | 0.649 | 7.90 | 44 |
| fast | 45.95 | 50.68 | 54.12 | 46.00 | 0.129 | 0.05 | 30 |

At tt this agrees with the cml2cmos bench within 0.05 % at codes 0 and 63 (runs/cml2cmos.tt.txt).

- Open: at slow the duty rises steeply over the low codes and flattens above code 30, so the line is up to 7.9 % off at code 0. Its 50 % crossing lies at code 44, against about 40 between the measured codes 36 and 45, so the cold start's trim at slow ends about four codes high. This moves only the duty trim's last decisions, whose count of reference cycles is fixed, so the lock time does not change. The duty bench, which drives the buffers as the oscillator does, is where row duty_trimmed is judged.
