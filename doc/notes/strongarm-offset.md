# Comparator offset three times the plan

- Seen: one duty comparator of seed 1 read avg 9.4 mV above mid as below (doc/notes/duty-detector-edge-offset.md). A threshold search on the first design over the eight fixed seeds at tt gave offsets of -10.9 to +11.1 mV, a sigma of about 6.4 mV, against 2 mV planned.
- Cause: the kit gives nfet_01v8_lvt a threshold sigma of 5.46 mV um over the square root of the area, so the 6 um2 input pair alone contributes 3.2 mV of differential sigma, and the 1/0.15 um regenerative pairs added about 3.7 mV at the input.
- A first attempt with 4/0.5 um regenerative devices did not help. The latch became so slow that rn and rp fell together to about 0.8 V before separating, both output inverters fired, and their own mismatch chose the result.
- Fix: the input pair is 24/0.75 um (18 um2, 1.8 mV), the regenerative pairs 3/0.3 um, the tail switch 8 um, and the output inverters trip near 0.6 V so that they follow the latch and not the common fall. The offset search now gives a sigma of 1.6 mV at 0.9 V over the eight seeds (runs/strongarm.tt.txt), about 0.09 % of duty. The charge drawn from each input while evaluating is 23 fC at tt, against 21 fC before.
