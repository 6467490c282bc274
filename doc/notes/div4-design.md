# TSPC divide-by-4

div4_tspc divides the divider converter's rail-to-rail clock by four and clocks the static divide-by-8. It is two true single-phase clock toggle stages, each a nine-transistor TSPC flop whose inverted output is fed back as its data input.

| Port | Function |
|---|---|
| clk | from cml2cmos (div), up to about 3.9 GHz |
| out | clk/4, drives div8_static's clock |
| outb | complement of out |
| vdd, vss | supply |

## Design

- The first stage sets the top speed. Its evaluate stack (1.5 um NMOS pairs) and 1.5 um PMOS pull-ups keep it toggling above the 4.485 GHz needed at every corner. The clock pin is about 5.5 um of gate.
- An inverter between the stages keeps the second stage's clock load off the first stage's dynamic output node q1.
- The second stage runs at half the rate and is scaled down to about two thirds.
- outb comes from one inverter on q2 and out from a second, larger one that drives the divide-by-8 clock (about 8 fF).

The cell has 24 MOSFETs.

## Start state

Both toggle outputs are dynamic, so the operating point can leave them anywhere. Decks start them low with `.ic v(<instance>.q1)=0 v(<instance>.q2)=0`. Once clocked, the divider settles into division from any state.

## Results

From runs/div4_tspc.tt.md (schematic, clk from a 30 ps pulse through clkinv_2 and clkinv_4, div8_static as load):

| Figure | tt | slow | fast |
|---|---|---|---|
| Division by 4, 3.0 to 5.5 GHz in 0.5 GHz steps, and 4.485 GHz | correct | correct | correct |
| Highest step that divides | 6.0 GHz or more (top of the sweep) | 5.5 GHz | 6.0 GHz or more |
| Power at 3.2 GHz, divide-by-4 | 0.20 mW | 0.19 mW | 0.21 mW |
| Power at 3.2 GHz, divide-by-4 and divide-by-8 | 0.30 mW | 0.28 mW | 0.33 mW |

The oscillator's top band may reach about 3.5 GHz at tt and 3.8 GHz at fast, so the divider must toggle at 1.15 times 3.9 GHz, 4.485 GHz, at every corner. It does, with at least 1.23 times that at slow, where 6.0 GHz fails. No change to the cell was needed.
