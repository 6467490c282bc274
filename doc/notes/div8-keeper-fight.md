# Slave node stuck at mid-rail behind a strong keeper

- Seen: in the first scratch divide-by-8, the slave node of the first flop sat at 0.6 to 0.9 V and fb_clk never toggled (scratch run, schematic, tt).
- Cause: the keepers were 0.42/0.5 um inverters. Through the open slave gate, the master NAND could not pull the node past the keeper, so the flop stayed in a ratioed fight.
- Fix: keepers at L = 1 um, which the gates overdrive by a wide margin.
