# A plain switch to the ladder cannot hold the filter

- Seen: worked by hand before any simulation, a switch from vctrl to a res_high_po tap cannot bring vctrl within 2 mV of vmid in a few hundred nanoseconds.
- Cause: C1 sits behind the 20 kOhm filter resistor, so it charges with a time constant of at least 0.8 us whatever the switch is. Holding vctrl within 2 mV while C1 draws up to 47.5 uA through R needs a source of 42 Ohm or less, which a ladder reaches only at about 10 mA.
- Fix: vctrl_ref holds vctrl with a two-stage amplifier that senses vctrl beyond the switch and runs only while hold is asserted. The ladder stays at 10 uA for the monitor, and vctrl settles within 2 mV in 62 ns from 0 V and 84 ns from 1.8 V (runs/vctrl_ref.tt.md, schematic).
