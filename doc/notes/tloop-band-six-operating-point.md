# tloop's operating point in band 6

- Seen: on the extracted core the preset moved to band 6 at 0.834 V (97.5 MHz reference). tloop then spent minutes in its operating point: source stepping failed at tt and ngspice fell back to the transient operating point. The same deck with the schematic core in band 6 did the same, and a scratch tloop stopped at 150 ns was still in its operating point after 5.5 CPU-minutes. In CI the whole run passed 40 CPU-minutes against the bench's 45-minute guard. In band 8 the same deck finds its operating point by source stepping in seconds.
- Cause: not found. The bank switches of bits 1 and 2 are on in band 6 and off in band 8, so the tank's rest point differs, but we did not find which node stops the stepping.
- Fix: tloop runs in band 8 with a 96.0 MHz reference, where band 8 is the band nearest 0.85 V (tloop-preset.md).
