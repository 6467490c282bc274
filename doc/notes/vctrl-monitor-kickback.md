# Monitor comparators kick vctrl

The two StrongARMs of the vctrl monitor have vctrl on an input. Clocked at 100 MHz with the loop locked, they put 44 mV peak to peak on vctrl (27 mV at the reference frequency), a reference spur of -37.4 dBc at 100 MHz/V against the -42 dBc allowed (mon_kick bench at tt, runs/mon_kick.tt.txt). Each evaluation draws about 21 fC from each input and reset returns it (runs/strongarm.tt.md), while C2 is under 1 pF.

The monitor clock is held low outside vctrl_check (doc/logic.rst). With the clock held low the bench reads under 1 uV of ripple.
