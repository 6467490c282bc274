# Trim on one input moved the pulse centre

- Seen: with the trim moving only gb's bias, the pulse centre moved by 1.75 ps from code 0 to 63 at tt, 5.8 ps at slow (2.5 ps over codes 16 to 63) and 1.0 ps at fast, against 0.06 ps for the first converter at tt.
- Cause: gb carries one buffer output, whose rise through its mean is slower than its fall (7.7 against 11.1 mV/ps at slow). A shift of the gate's DC level moves the two crossings by different times.
- Fix: ga takes its bias from vtap, a tap on the feed resistor that moves up as vtrim moves down, by about two thirds as much. pa then shifts the other way, and the keeper carries that into pb, where the opposite slope of the other buffer output cancels most of the difference. The cml2cmos bench reads a centre shift of -0.02 ps at tt and -0.57 ps at fast from code 0 to 63 (centre_shift_ps, runs/cml2cmos.{tt,fast}.txt).
- Open at slow: the centre moves 6.9 ps from code 0 to 63 and 1.3 ps from code 16 to 48 (runs/cml2cmos.slow.txt). The duty bench's slow codes lie between 28 and 53 (runs/duty.slow.txt), so the trim can move a phase's centre by up to about 2 ps there, or 2.3 degrees at 3.2 GHz. quad_err is judged at code 32 and does not see it.
