# tloop preset from the settled band table

The tloop deck starts the loop in band 8 with vctrl and the filter's zero node at 1.042 V. Both come from the vco bench's settled table at tt (runs/vco.tt.txt), corrected for the time step of the loop run.

## Band

The reference is 97.5 MHz, so the loop must hold 3.1200 GHz. In the tt table band 8 reaches it at 1.006 V and band 7 at 0.56 V, so band 8 is the band nearest 0.85 V. By a quadratic through the band's 0.85, 1.0 and 1.15 V points it tunes at 75 MHz/V there.

## Time-step correction

The trapezoidal rule runs an LC tank slow by (ωh)²/12 of its frequency. The vco bench steps band 8 at 3 ps (100 steps a cycle of band 7, capped at 3 ps), which is 0.029 % slow at 3.12 GHz. tloop steps at 6 ps, which is 0.115 % slow. At the same vctrl the loop's oscillator therefore runs 0.087 % (2.7 MHz) below the bench's, and the preset is read from the table at

3.1200 GHz × (1 − 0.00029) / (1 − 0.00115) = 3.1227 GHz,

which band 8 reaches at 1.042 V. Without the correction the preset would be 36 mV low.

The correction holds only if the runs take the steps assumed. In the lock run 98.8 % of the steps after 100 ns are 6 ps (mean 5.96 ps, from the time points of tloop.raw). The vco bench's own steps were not read back.

## Checks

| Check | Result |
|---|---|
| tloop deck at the preset, divider held in reset and no reference (scratch run, 40 ns) | 3.11976 GHz over 33 to 39 ns, 0.24 MHz below 3.12 GHz, every step 6.000 ps |
| lock run, vctrl averaged over the last five reference cycles | 1.0488 V, 6.8 mV above the preset, 0.51 MHz at 75 MHz/V |

Both place the preset within 1 MHz of the loop's lock point. In a scratch linear model of the loop a preset on the fast side lengthens the settling and one on the slow side shortens it, because the pump charge from the 0.3 ns start also leaves the oscillator fast. The earlier band-6 run, preset 0.64 MHz low, held 41 cycles in the same 0.6 us.

## Settling

The error falls under 25 ps at the 16th reference edge and stays under 15 ps from the 17th, with an undershoot to -11.5 ps. Held cycles start only at the 25th edge, because vctrl moves by more than 2 mV a cycle until then. As the oscillation starts the varactor wells dump charge onto vctrl (loopbench-start-kick.md), the pump adds the charge of the 0.3 ns start, and vctrl peaks at 1.162 V at 30 ns before that charge drains into C1 over the next 200 ns.

## Pump code

The deck runs pump code 0 (150 uA nominal), the PUMP register's reset value in every band. At
band 8's lock point (75 MHz/V) the loop equations give 2.2 MHz of bandwidth at code 0 and 3.8 MHz
at code 2. A scratch linear model of the loop (charge slope 1.47 near zero, C2 of 1.3 pF with the
varactor wells) put the first held cycle near the 68th reference edge at code 0, so the first
version of the deck ran code 2 for 0.6 us and held 34 cycles. On transistors code 0 settles much
as code 2 did: the first held cycle comes at the 26th edge (256 ns) and the 1.0 us run holds 72
(runs/tloop.tt.md, run 8). The linear model overstates the slow term here, and the loop bench's
settling run, with the fitted oscillator, holds 104 of its 160 cycles at tt
(doc/notes/loopbench-settle-tail.md).

## Extracted core

With the drawn core's extraction in every bench, the tt table moved (runs/vco.tt.txt, extracted). At 97.5 MHz the same reading gives band 6 at 0.834 V. In that band the whole IP's operating point failed source stepping and fell back to ngspice's transient operating point, which took minutes, and CI's tloop ran past 40 CPU-minutes (doc/notes/tloop-band-six-operating-point.md). Band 8, the band of the schematic's preset, finds its operating point by source stepping. The reference is therefore 96.0 MHz, inside 95.3 to 100 MHz, where band 8 is the band nearest 0.85 V: it reaches 3.0746 GHz (3.072 GHz with the step correction of 0.084 %) at 0.917 V, tuning at 63 MHz/V (quadratic through its 0.7, 0.85 and 1.0 V points). Band 8 takes pump code 2 from PUMP_DEFAULT, and tloop's cpsel follows it. The scratch check of the preset with the divider held in reset was not repeated on the extraction.
