# Self-cascode tops too short

- Seen: with the cascode tops at L = 0.25 um (NMOS) and 0.35 um (PMOS), a scratch pump (schematic, tt) had down rising 2.8 % from out = 0.5 V to 1.0 V and up falling 3.5 % from 0.55 V to 1.15 V.
- Cause: the top devices had little intrinsic gain. In a self-cascode the bottom device sits near or in triode, so the output resistance comes almost entirely from the top.
- Fix: both tops are L = 1 um, four times the bottom's width. The match over 0.55 to 1.15 V is now within 1.5 % at every code (runs/cp.tt.md, schematic).
