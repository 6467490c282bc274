# QVCO: directivity devices too weak

- Seen: with directivity devices of about 1 % of the switching pair's W/L, a start kicked with Q ahead stayed Q ahead at every band, although in-phase starts ended with I ahead.
- Cause: once the tail resonator holds the tanks in quadrature, the two senses are equally stable, and the small devices only bias the choice while the oscillation grows.
- Fix: W/L = 8/0.15 (a third of the pair's W/L), with the drain of each device on one tank and its gate on the other. At band 15 the smallest size that turns a Q-ahead kick is about 6 um, so 8 um leaves a 1.3x margin. The cost is a frequency pull of about 7 % above the tank resonance and a 25 % smaller swing, which the bank and the fixed capacitor absorb.
- Connecting the gates the other way round, or returning the sources to vss or to the other tail, did not turn the Q-ahead start at any size tried.
