# Wrong start order at slow in band 15

The iq bench failed at slow with five wrong-order starts of ten, all five in band 15 (schematic, nominal devices). Band 0 at slow and both bands at tt and fast passed. Two separate faults met there.

## iq_flop read 0 with I ahead

- Seen: the rest, i_ahead, in_phase and one_tank starts all settled I ahead (89.97 to 89.98° of delay from I to Q), but iq_flop held 0. The sequencer would take that as Q ahead and restart the core.
- Cause: at slow in band 15 the converters gave runt pulses, 26 to 28 % wide and 1.35 to 1.42 V high on a 1.71 V supply, because the buffer output common mode sat at 1.06 V on a 0.68 V tank common mode (duty-tank-common-mode.md). The flop's clock and inputs then never reached the levels it was designed and benched for.
- Fix: the buffers were redesigned for the 0.7 V tank common mode. With them and the final core, iq_flop reads 1 after every start that ends I ahead at slow, in both bands (runs/iq.slow.txt).

## A small Q-ahead start stayed Q ahead

- Seen: every restart in band 15 at slow, from the 20 mV kick set Q ahead, settled Q ahead (269.84°) and stayed there for the 12 ns of the run.
- Cause: the first-cut directivity devices (8/0.15 beside a 24/0.15 pair) no longer favoured I ahead enough at slow in band 15 to turn a start that begins Q ahead.
- Fix: directivity devices of 10/0.15 beside a 14/0.15 pair (qvco-directivity-size.md). The restart at slow in band 15 now ends I ahead with q = 1. It is still turning at the end of the run (96.1° with 5.1° of drift over the last 4 ns), so we ran the core alone for 30 ns from Q-ahead kicks of 2 to 80 mV at slow in band 15. Every one ended I ahead (runs/qvco_quadrature.md).

## Result

The iq bench now reads 0 wrong-order starts at tt, slow and fast (runs/iq.{tt,slow,fast}.txt). In both bands at every corner the 0.5 V Q-ahead kick still stays Q ahead until its first restart, which the sequencer makes.
