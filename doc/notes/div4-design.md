# TSPC divide-by-4

div4_tspc divides the divider converter's rail-to-rail clock by four and clocks the static divide-by-8. It is two true single-phase clock toggle stages, each a nine-transistor TSPC flop whose inverted output is fed back as its data input.

| Port | Function |
|---|---|
| clk | from cml2cmos (div), up to 3.45 GHz at tt |
| out | clk/4, drives div8_static's clock |
| outb | complement of out |
| vdd, vss | supply |

## Design

- The first stage sets the top speed. Its evaluate stack (1.5 um NMOS pairs) and 1.5 um PMOS pull-ups keep it toggling far above the 4.0 GHz needed at tt. The clock pin is about 5.5 um of gate.
- An inverter between the stages keeps the second stage's clock load off the first stage's dynamic output node q1.
- The second stage runs at half the rate and is scaled down to about two thirds.
- outb comes from one inverter on q2 and out from a second, larger one that drives the divide-by-8 clock (about 8 fF).

The cell has 24 MOSFETs.

## Start state

Both toggle outputs are dynamic, so the operating point can leave them anywhere. Decks start them low with `.ic v(<instance>.q1)=0 v(<instance>.q2)=0`. Once clocked, the divider settles into division from any state.

## Results

From runs/div4_tspc.tt.md (schematic, tt, clk from a 30 ps pulse through clkinv_2 and clkinv_4, div8_static as load):

| Figure | Value |
|---|---|
| Division by 4, 3.0 to 5.0 GHz in 0.25 GHz steps | correct at all nine points |
| Highest input frequency that divides | 5.0 GHz or more (top of the sweep) |
| Power at 3.2 GHz, divide-by-4 | 0.20 mW |
| Power at 3.2 GHz, divide-by-4 and divide-by-8 | 0.30 mW |

The sweep stops at 5 GHz. In a scratch run with the same cell and a 10 fF load, division held to 7.5 GHz at tt and to 5.5 GHz at ss, 1.71 V and 125 C (schematic). The bench run at the slow corner (`--corner slow`, schematic) divided correctly at all nine points too, with 0.27 mW for the divider path at 3.2 GHz.
