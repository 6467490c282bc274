# Band ranges leave gaps inside the logic's window at a quarter-band overlap

- Seen: in the logic testbench, the edge tables with straight bands at 55 and 120 MHz/V, whose neighbours overlap by exactly a quarter band over 0.4 to 1.3 V, leave references that no band reaches inside 0.55 to 1.15 V. Of the 40 sweep points and 4 boundary targets, 7 of 44 fall in a gap at 55 MHz/V and 3 of 44 at 120 MHz/V (runs/logic.tt.md). Each of those calibrations steps one band toward the centre, overshoots to the other side of the window, steps back and ends in cal_fail, as the rules require.
- Cause: a straight band spans 0.9 V times Kvco over the control range but only 0.6 V times Kvco inside the window. With a quarter-band overlap the band step is 0.675 V times Kvco, so the in-window ranges of neighbours miss each other by 0.075 V times Kvco, about 11 % of each step (4.1 MHz at 55 MHz/V, 9 MHz at 120 MHz/V). Straight bands need an overlap of a third or more over 0.4 to 1.3 V before every reference has an in-window band.
- Fix: open. The logic keeps its window, because the pump's up and down currents match within 3 % only inside it. The oscillator must cover 3.0496 to 3.20 GHz inside 0.55 to 1.15 V at every corner, which is a stronger condition than the band_overlap row. Today's tables meet it: at tt (overlap 0.327) and on the slow and fast tables made from notes, every sweep point has an in-window band and locked.
