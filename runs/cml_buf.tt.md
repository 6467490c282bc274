# cml_buf at tt

Every figure here comes from the schematic.

## Run

```
signoff sim signoff/donq.toml cml_buf --corner tt
```

| Item | Value |
|---|---|
| Date | 2026-12-20 |
| Wall time | 9.5 s |
| Analysis time | 7.8 s (ngspice total analysis time), 8.4 s elapsed in ngspice |
| Deck and log | build/signoff/donq.sim.cml_buf/ |
| Drive | 3.2 GHz sinusoid at 1.1 V common mode, 0.8 V differential peak, 200 ohm a side |
| Transient | trap, 1 ps maximum step, figures over four cycles from 2.5 ns |

The buffer is fed by the bias block (ibias_cmli) and loads three cml2cmos at mid-scale trim (clk0, clk180 with its inputs swapped, and the divider's converter). clk0 and clk180 each carry three sky130_fd_sc_hd__clkinv_2, 40 fF of wire and a duty_det, clk0 also carries the iq_flop clock pin, and the divider's converter drives div4_tspc.

## Devices

| Block | MOSFETs | Varactors | MIM | Resistors | Wire capacitors |
|---|---|---|---|---|---|
| cml_buf | 4 | 0 | 0 | 3 | 2 |

## Figures (schematic)

| Figure | Value | Meaning |
|---|---|---|
| ibias_ua | 50.54 | reference from ibias_cmli into the diode |
| gain | 0.931 | fundamental of the output over that of the input, differential |
| gain_small_signal | 1.643 | at the balance point, 3.2 GHz |
| swing_pp_v | 0.704 | outp, peak to peak |
| swing_diff_peak_v | 0.661 | |
| cm_v | 0.931 | mean of outp and outn |
| power_mw | 2.233 | buffer supply plus the 50 uA reference, at vdd |
| tail_min_v | 0.258 | lowest tail node voltage |
| cin_ff | 13.9 | inp, from the fundamentals of its current and voltage |
| cin_small_signal_ff | 15.7 | inp, at the balance point |
