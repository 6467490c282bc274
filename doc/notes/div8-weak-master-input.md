# First flop toggled twice per clock

- Seen: with the keeper fixed, the first flop's output went up and down within every clock period, so the chain divided by 4 instead of 8 (scratch run, schematic, tt).
- Cause: the master sampled the slave's storage node, which is held only by a weak keeper while the clock is low. Two keepers then fought through the open master gate and both nodes settled near mid-rail.
- Fix: an inverter after the slave NAND drives the master input strongly, and the slave holds its state through a transmission gate from that inverter instead of a keeper. The inverter output also serves as the next flop's inverted clock.
