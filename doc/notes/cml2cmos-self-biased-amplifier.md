# Self-biased amplifier front end was too slow for its power

- Seen (scratch runs at tt): a complementary self-biased differential amplifier (lvt pairs, tails gated by its own bias node) followed by inverters gave 210 to 230 ps of delay at 1.95 mW, and its output node took about 150 ps to swing. The duty moved by 10 % when the first inverter's PMOS went from 2 to 3 um.
- Cause: the amplifier slews its rail-to-rail output with about 0.25 mA, and the weak lvt PMOS (L = 0.35 um) made its own output the largest load. With such slow edges every threshold behind it sets the duty.
- Fix: the front end is now a pair of CMOS inverters driven directly by the buffer, with a weak keeper between their outputs. The 0.7 V buffer swing drives them hard. The final chain is 150 ps and 1.43 mW (runs/cml2cmos.tt.md).
- Later: the present converter keeps the inverter front end but couples both inputs through MIM (cml2cmos-threshold-reference.md). Its delay is 149 ps and its power 1.53 mW at tt (runs/cml2cmos.tt.txt). runs/cml2cmos.tt.md is the first converter's record.
