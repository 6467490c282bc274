# Up pulse lost its top behind a heavy switch gate

- Seen: with PMOS switches of 24 um and NMOS switches of 4 um, each driven through two inv_2, a locked pulse pair at 0.85 V delivered -2.9 fC in a scratch run (schematic, tt). The up gate reached only 1.47 V within the 100 ps pulse.
- Cause: the up and upb gates carried six times the load of dn and dnb, so the up edges were slow and late.
- Fix: all four switches are 16 um at L = 0.15 um, so the detector sees four equal loads, and the bench drives each through an inv_2 and an inv_4.
