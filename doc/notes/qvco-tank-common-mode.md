# Tank common mode fell and the converters stopped at slow

- Seen: after the tail, varactor and directivity changes, the iq bench (a scratch run of benches/iq.sp on the new core) counted 5 wrong-order starts at slow, all at band 0, with the oscillator running I ahead and iq_flop reading 0. A scratch copy of its circuit showed the cml2cmos outputs held near 0 V at slow in bands 0 and 3: the converters no longer switched. At tt and fast the bench passed.
- Cause: the tank common mode in oscillation fell from 0.70 V to 0.63 V (slow, band 3). The lvt input pair of cml_buf then left its tail less headroom, the tail current fell and the buffer's output common mode rose from 0.99 V to 1.11 V, beyond what the converter accepts at slow. Two changes lowered the common mode. The 0.7 nH tail coils carry 4.4 ohm in place of 15.6 ohm, about 30 mV less at the tail nodes, and the 12 um directivity devices share the tank current with the pair, about 35 mV.
- Fix: narrower switching devices, which need more gate drive for the same 2.6 mA. The pair went from 24/0.15 to 14/0.15 and the directivity devices to 10/0.15, all lvt, and on the final netlists the tank common mode in oscillation is 0.68 to 0.73 V over bands 0 and 15 at every corner (0.69 V at slow band 0). The directivity devices are now 0.7 of the pair's W/L, so they also turn every kicked Q-ahead start of up to 80 mV (runs/qvco_quadrature.md).
- Tried first: regular-threshold devices (pair 16/0.15 and directivity 12/0.15) restored the common mode too, but the local Kvco fell by 10 to 20 % and fast ran below slow (53 to 108 against 57 to 114 MHz/V over all bands), so the varactor sections would have needed balancing again (qvco-kvco-spread.md).
- The swing is smaller with the narrower devices. Over bands 0 and 15 it is 0.78 to 1.13 V peak differential at slow, 1.12 to 1.34 V at tt and 1.36 to 1.52 V at fast, against 1.4 V at tt in the first cut.
- cml_buf's notes size its input pair for a 1.1 V tank common mode. The tank has sat near 0.7 V since the first cut, so the buffer works with less margin at slow than its notes say.
