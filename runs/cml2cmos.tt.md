# cml2cmos at tt

Every figure here comes from the schematic.

## Run

```
signoff sim signoff/donq.toml cml2cmos --corner tt
```

| Item | Value |
|---|---|
| Date | 2026-12-20 |
| Wall time | 44.5 s |
| Analysis time | five transients, one per code, 43.0 s elapsed in ngspice (the last transient 8.9 s) |
| Deck and log | build/signoff/donq.sim.cml2cmos/ |
| Drive | cml_buf from a 3.2 GHz sinusoid at 1.1 V common mode, 0.8 V differential peak, 200 ohm a side |
| Transient | trap, 1 ps maximum step, figures over four cycles from 2.5 ns |

The converter under test makes clk0. It shares the buffer with clk180 (inputs swapped) and the divider's converter, both at code 32. clk0 and clk180 each carry three sky130_fd_sc_hd__clkinv_2, 40 fF of wire and a duty_det, clk0 also carries the iq_flop clock pin, and the divider's converter drives div4_tspc. The bias block feeds the buffer.

## Devices

| Block | MOSFETs | Varactors | MIM | Resistors | Wire capacitors |
|---|---|---|---|---|---|
| cml2cmos | 12 | 0 | 0 | 7 | 0 |

## Figures (schematic)

| Figure | Value | Meaning |
|---|---|---|
| duty_pct_c0 | 45.157 | duty at code 0 |
| duty_pct_c31 | 50.421 | |
| duty_pct_c32 | 50.579 | mid-scale |
| duty_pct_c33 | 50.737 | |
| duty_pct_c63 | 55.268 | |
| step_down_pct | 0.158 | code 31 to 32 |
| step_up_pct | 0.158 | code 32 to 33 |
| centre_shift_ps | -0.061 | pulse centre at code 63 less that at code 0 |
| delay_rise_ps | 148.8 | buffer crossing to clk0 rising through vdd/2, code 32 |
| delay_fall_ps | 150.8 | buffer crossing to clk0 falling through vdd/2, code 32 |
| delay_centre_ps | 149.8 | mean of the two |
| rise_ps | 55.5 | 10 to 90 %, code 32 |
| fall_ps | 54.0 | 90 to 10 %, code 32 |
| power_mw | 1.433 | supply of the converter under test, loads charged through it, code 32 |
| skew180_ps | -1.46 | clk180 pulse centre against clk0's, less half a cycle |

A higher code gives a higher duty.

## Every code

A scratch copy of the same deck (the run folder's run.sp and cells.spice, with the code loop over 0 to 63) gave the duty and pulse-centre delay of every code. Every step rose, by 0.141 to 0.182 %, and the pulse-centre delay stayed within a 0.06 ps range over the 64 codes.
