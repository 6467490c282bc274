# Latch state turned a small decision

- Seen: with the SR latch built as two NAND gates on rn and rp, a -1 mV input after a +1 mV decision was decided as positive (scratch deck, tt, 20 kohm sources).
- Cause: the NAND inputs load rn and rp differently depending on what the latch holds, because one NAND's lower NMOS is on and the other's is off. The heavier node fell later and the next decision leaned toward the last one.
- Fix: rn and rp each drive one inverter, and the inverters drive a NOR latch. Decisions at ±0.5 and ±1 mV, each opposite to the one before, are now right (runs/strongarm.tt.md).
