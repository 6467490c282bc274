# QVCO: directivity devices too weak

- Seen: with directivity devices of about 1 % of the switching pair's W/L, a start kicked with Q ahead stayed Q ahead at every band, although in-phase starts ended with I ahead.
- Cause: once the tail resonator holds the tanks in quadrature, the two senses are equally stable, and the small devices only bias the choice while the oscillation grows.
- Fix: W/L = 8/0.15 (a third of the pair's W/L), with the drain of each device on one tank and its gate on the other. At band 15 the smallest size that turns a Q-ahead kick is about 6 um, so 8 um leaves a 1.3x margin. The cost is a frequency pull of about 7 % above the tank resonance and a 25 % smaller swing, which the bank and the fixed capacitor absorb.
- Connecting the gates the other way round, or returning the sources to vss or to the other tail, did not turn the Q-ahead start at any size tried.

## Second pass, with the tail resonance moved

- Seen: with the tail resonance moved to 12 GHz (qvco-tail-resonance.md) and 8 um devices beside a 24 um pair, a Q-ahead start of about 15 mV at slow band 15 ended Q ahead in some runs and I ahead in others, depending on changes of a few tenths of a percent in the bank switches. That is the size of start that the sequencer's restart leaves. The first-cut core ended Q ahead from the same start.
- Cause: a tail resonant at twice the output frequency had favoured I ahead, because the Q-ahead state runs about 12 % low and its second harmonic falls off the resonance. A tail far above the range treats both senses alike, so only the directivity devices choose.
- Fix: the devices went to 12 um, and then, with the pair narrowed to 14 um to hold the tank common mode (qvco-tank-common-mode.md), to 10/0.15, 0.7 of the pair's W/L. Q-ahead starts of 2, 15, 30 and 80 mV now all turn to I ahead at every corner in bands 0 and 15 (runs/qvco_quadrature.md). A 0.5 V Q-ahead kick in the iq bench still stays Q ahead until the sequencer's restart (iq-bench.md).
- Cost: the devices pull the tanks further from their own resonance, which costs local Kvco and, by expectation, phase noise. At 12 um beside the 24 um pair the Kvco fell by about 12 %, which larger coupling capacitors in the varactor sections won back (53 to 64 fF). At 16 um beside 24 um the Kvco fell by a quarter and the window overlap between bands went below zero at tt.
