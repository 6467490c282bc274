# Re-centring the bands on the extracted core

The drawn core's wiring and MIM plates lowered every band by far more than the one to three percent that the plan allowed, and shrank the tuning range. We re-centred the tank from the extracted vco bench. Every run below is the vco bench on the extracted core (Magic, capacitance only, fingers merged), at the three corners, unless it says schematic.

## Before re-centring

With the schematic's sizes (fixed tank capacitor 132 fF, bank LSB 18.8 fF) the extraction gave:

| Figure | tt | slow | fast | Schematic tt / slow / fast |
|---|---|---|---|---|
| f_low_win_ghz | 2.724 | 2.597 | 2.877 | 2.871 / 2.739 / 3.028 |
| f_high_win_ghz | 3.123 | 2.991 | 3.255 | 3.468 / 3.331 / 3.615 |
| win_overlap_min_frac | 0.170 | 0.265 | -0.219 | 0.207 / 0.230 / 0.162 |
| overlap_min_frac | 0.443 | 0.481 | 0.177 | 0.472 / 0.457 / 0.435 |

The top of the window fell 9.9 to 10.2 % and the bottom 5.0 to 5.2 %. In capacitance (L = 10 nH across the tank) the top band gained about 45 fF across the tank and the full bank lost about 12 % of its swing, because the extracted switch nodes (8 to 29 fF each) keep part of each bit's capacitance when it is off. Band 0 tunes 31 % less, because each varactor gate carries 15 fF of wiring and plate.

## Attempt 1: fixed capacitor alone

The fixed tank capacitor went from 132 fF (7.98 um square) to 96 fF (6.81 um), chosen so that the top of the window at slow and the bottom at fast keep equal margins.

| Figure | tt | slow | fast | Limit |
|---|---|---|---|---|
| f_low_win_ghz | 2.870 | 2.734 | 3.037 | at most 3.0496 |
| f_high_win_ghz | 3.359 | 3.215 | 3.511 | at least 3.20 |
| f_low_ghz (band_low) | 2.862 | 2.725 | 3.029 | at most 3.0496 |
| f_high_ghz (band_high) | 3.373 | 3.222 | 3.521 | at least 3.20 |
| win_overlap_min_frac | 0.209 | 0.265 | -0.195 | at least 0.15 |
| overlap_min_frac (band_overlap) | 0.468 | 0.479 | 0.193 | at least 0.25 |
| settle_rem_mhz | 0.48 | 0.63 | 0.29 | at most 1 |

Coverage came back at every corner, but at fast bands 7 and 8 left a 6.8 MHz gap inside the window and bands 3 and 4 a 1 MHz gap. A least-squares fit of the 16 bands in capacitance gave bit weights of 1 : 2.07 : 4.44 : 9.13 at fast, against 1 : 1.97 : 4.01 : 8.06 at slow. At fast the LSB had lost 22 % of its tt weight and the MSB 14 %, so the carries into bits 2 and 3 were 1.4 and 1.6 LSB wide, more than the 5.2 fF that the varactors swing inside the window there.

## Attempt 2: bank weights

The three lower bits were enlarged so that the carries at fast come back to one LSB: bit 0 from 2.914 to 3.11 um square (+14 %), bit 1 from 2.835 to 3.12 um long (+10 %) and bit 2 from 5.671 to 5.84 um long (+3 %). The MSB is unchanged. The larger bank lowers band 15, so the fixed capacitor went down once more, to 95 fF (6.78 um). On the core bench (signoff/qvco_core.toml) this gave coverage margins of 161.0, 17.6 and 26.6 MHz at tt, slow and fast.

| Figure | tt | slow | fast | Limit |
|---|---|---|---|---|
| f_low_win_ghz | 2.857 | 2.723 | 3.023 | at most 3.0496 |
| f_high_win_ghz | 3.361 | 3.218 | 3.514 | at least 3.20 |
| win_overlap_min_frac | 0.176 | 0.132 | 0.044 | at least 0.15 |
| overlap_min_frac (band_overlap) | 0.446 | 0.386 | 0.352 | at least 0.25 |

band_overlap came back at every corner. The bit weights moved to 1 : 1.88 : 3.57 : 6.94 at tt and 1 : 1.94 : 3.79 : 7.48 at fast, below binary, so now the ordinary LSB steps were too wide for the window at slow and fast. Each square micrometre of MIM added about 0.73 fF of step at fast, 0.82 at tt and 0.86 at slow.

## Attempt 3: bank weights between the two

From those slopes we chose the lower bits so that at fast every step, ordinary or carry, is 4.4 fF, 85 % of the varactors' swing there: bit 0 3.05 um square, bit 1 3.05 um long and bit 2 5.80 um long, fixed capacitor 95 fF as before. Core bench margins: 162.0, 18.6 and 21.9 MHz.

| Figure | tt | slow | fast | Limit |
|---|---|---|---|---|
| f_low_win_ghz | 2.861 | 2.727 | 3.028 | at most 3.0496 |
| f_high_win_ghz | 3.362 | 3.219 | 3.515 | at least 3.20 |
| f_low_ghz (band_low) | 2.854 | 2.718 | 3.020 | at most 3.0496 |
| f_high_ghz (band_high) | 3.376 | 3.226 | 3.524 | at least 3.20 |
| win_overlap_min_frac | 0.218 | 0.172 | 0.098 | at least 0.15 |
| overlap_min_frac (band_overlap) | 0.474 | 0.414 | 0.388 | at least 0.25 |
| rising_bands | 16 | 16 | 16 | 16 |
| settle_rem_mhz | 0.55 | 0.61 | 0.70 | at most 1 |

This is the committed design (runs/vco.*.txt). win_overlap stays missed at fast, where the fit predicted 0.16: the slopes were taken from two points and the off-state parasitics are not linear in the plate size. win_high_layout (3.30 GHz at slow) is missed too, because that row budgeted the schematic for 1 to 3 % of wiring.

## What would give the range back

- Flip the coupling capacitors so that their bottom plates sit on the tank and not on the varactor gates. The gates would lose most of their 15 fF and the varactors would swing more inside the window.
- Shorten the runs to the p trunks (62 to 69 fF a tank node now).
- Draw the bank switch nodes tighter, which also keeps the weights the same at every corner.

## win_high_layout after three attempts

The row asks for 3.30 GHz at the top of the window at slow, which the plan set so that the schematic kept room for one to three percent of wiring. On the extraction the three attempts gave 3.215, 3.218 and 3.219 GHz at slow, so the row stays unmet with 3.219 GHz as its best figure, while win_high (3.20 GHz) holds at every corner.

Re-centring can't reach it. The bottom band at slow carries 1.39 times the capacitance of the top band ((3.219 / 2.727) squared), so taking fixed capacitance out raises the bottom by about 0.72 of the top's fractional step. Lifting the top at slow by the 2.5 % that 3.30 GHz needs would lift the bottom by 1.8 %, and at fast the bottom of the window would go from 3.028 to about 3.083 GHz, past win_low's 3.0496. Both ends hold only if the window's tuning ratio at slow grows from 1.180 to about 1.202. A larger bank doesn't give that by itself, because its switch nodes keep part of each bit's capacitance when it is off (attempt 2). The routes left are those listed above, which redraw the tank to take parasitic capacitance off the varactor gates and tank nodes. They were not tried.
