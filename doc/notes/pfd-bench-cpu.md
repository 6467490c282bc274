# Detector bench over its CPU share

- Seen: the pfd bench took 819 s wall at tt for 214 s of analysis (the earlier runs/pfd.tt.md), against 150 s a corner. Run again on 2026-12-21 with the wider pump, it took 465 s wall and 458 s of user CPU for 119 s of analysis.
- Cause: each static offset point and the frequency-error case changed a parameter with alterparam and reset, and every reset parsed the deck and its model files again, about 30 s each, eleven times a corner. The runs also stepped at 1.5 ps or less through 10 ns cycles where only the divider clock moves.
- Fix: the reference carries every cycle's error in one PWL, and the corner calibration moves the divider clock by alter, so no run needs a reset. The three offset points share a run with the phase sweep at 0.85 V and take one 41 ns run each at 0.55 and 1.15 V. The ±50 and ±100 ps sweep points are gone, since no figure uses them, and the frequency-error case averages five fb_clk cycles in place of ten. The time step is at most 4 ps. The bench now takes 91 to 103 s of user CPU a corner (runs/pfd.tt.md).

## Time step

Scratch runs of the new deck at tt with the previous pump compared steps of at most 1.5, 3, 4 and 5 ps. Against 1.5 ps, 4 ps moved the widths and delays by under 0.1 ps, the input edge times by under 0.2 ps, the offsets by under 0.3 ps and the charge slopes by up to 4.3 %. 5 ps moved a charge slope by 4.9 %. A tighter trtol did not change the 4 ps result.

At 3 ps the frequency-error run stopped at 32 ns with "Timestep too small" on dn, and the deck still printed a frequency-error figure from the part that ran. Every run of the bench now checks that it reached its end time and exits with an error if not.
