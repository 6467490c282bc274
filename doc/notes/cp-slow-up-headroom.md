# Up current falls at 1.15 V at the slow corner

- Seen: at the slow corner the up current at code 3 fell from 233.0 uA at out = 0.85 V to 225.3 uA at 1.15 V, while down stayed at 233.6 uA, a mismatch of 3.6 %. Code 2 came to 2.4 % (`--corner slow`, schematic, runs/cp.tt.md).
- Cause: at 1.71 V the self-cascode top of the up source runs out of drain-source voltage. In a scratch operating point at code 3 (ss models, 125 C, 1.71 V, typical resistors), up_common rose from 1.11 to 1.27 V as out went from 0.85 to 1.15 V, and the top device was left with 0.18 V across it against a saturation voltage of 0.26 V.
- Fix: none yet. This stage checks tt, where the match is 1.5 % or better at every code. A lower overdrive in the up source or a smaller switch drop would give the top device room. Open.
