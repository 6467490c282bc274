# Widened ladder resistors broke the binary weights

- Seen: after the two largest ladder resistors were widened for matching (0.69 and 1.0 um), the step from code 31 to 32 was 1.6 to 2 times the average step at tt and fast in the schematic without mismatch. Their ratios to the LSB were 16.96 and 33.7 at tt, and the earlier 0.35 um ladder's MSB ratio moved from 32.0 at tt to 32.4 at slow and 31.7 at fast.
- Cause: res_high_po has an end resistance that does not scale with length and moves differently from the body over corners, so lengths chosen for one width and corner give other ratios elsewhere. The 0.35 um MSB of the earlier ladder was also 0.76 um2, a mismatch sigma of about 0.8 of a step.
- Fix: every weight is built from 12.5 kohm units (0.35 x 11.6 um): eight in series for the LSB down to four in parallel for the MSB. The ratios then hold at every corner, the MSB's mismatch is about 0.2 of a step, and code 31 to 32 is within 3 % of the average step at tt and fast.
