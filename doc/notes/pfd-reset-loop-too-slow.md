# Reset pulse of 280 ps

- Seen: the first detector reset through a NAND of up and dn and an inverter. Its pulses at zero error were 284 ps wide with 10 fF on each output (scratch run, schematic, tt).
- Cause: the loop ran through the output drivers and their loads, five heavily loaded stages in all.
- Fix: a NOR of the two state nodes gives rst in one stage, and the output drivers sit outside the loop. The pulse fell to about 110 ps.
