# The lock window follows the supply

The logic accepts a lock point while vctrl stays between the vlo and vhi taps of vctrl_ref. Both taps come from a resistor ladder across vdd (65, 30, 30 and 55 kohm), so they sit at 55/180 and 115/180 of the supply. That is 0.55 to 1.15 V at 1.80 V only. At slow (1.71 V) the window is 0.523 to 1.092 V and at fast (1.89 V) it is 0.578 to 1.208 V.

- Seen: the vco testbench judged coverage inside a fixed 0.55 to 1.15 V (rows win_low, win_high and win_overlap), which is not the window that the logic accepts at slow and fast. The cold-start runs gave the same taps from vctrl_ref's operating point.
- Cause: the taps are ratios of vdd by design. The fixed window in the testbench was the tt window.
- Fix: the vco testbench places vctrl_ref with hold low, fed from the same vdd, and reads vlo and vhi at the operating point (window_low_v, window_high_v). Each band's settled frequency is interpolated at both taps, linearly between the neighbouring points of the 0.15 V grid. The band's extremes in the window are taken over those two ends and the grid points between them. Two rows judge them at every corner: win_low_accepted (f_low_acc_ghz at most 3.0496 GHz) and win_high_accepted (f_high_acc_ghz at least 3.20 GHz). The least overlap of adjacent bands in that window is printed as acc_overlap_min_frac and has no row of its own.

## Slow

From runs/vco.slow.txt (vco testbench at slow, ss, 1.71 V, 125 C, on the extracted core with Magic's capacitance and the fingers merged):

| Figure | 0.55 to 1.15 V | Accepted window | Limit |
|---|---|---|---|
| Window (V) | 0.55 to 1.15 | 0.52275 to 1.09228 | |
| Lowest frequency (GHz) | 2.7267 | 2.7250 | at most 3.0496 |
| Highest frequency (GHz) | 3.2186 | 3.2139 | at least 3.20 |
| Least band overlap | 0.172 | 0.138 | 0.15 on the nominal window (win_overlap) |

Both new rows hold at slow. The top of the accepted window is 58 mV lower than 1.15 V, so the margin above 3.20 GHz falls from 18.6 to 13.9 MHz. The overlap in the accepted window is below the 0.15 that win_overlap asks of the nominal window. win_overlap is already missed at fast and stands as pending.

The added instance does not move the oscillator. All 112 settled frequencies and every figure printed before are unchanged to the printed digits, except settle_rem_b08 (0.3295 to 0.3275 MHz), which is not judged and sits well below the 1 MHz of vco_settled. A run of band 8 alone from the same deck, with and without the instance, gave identical frequencies and remainders. The cause of the shift was not isolated.

tt and fast were not run with the new testbench. CI runs them.

## Limits

- A band's curvature between two grid points is not seen at the interpolated ends. The grid step is 0.15 V.
- A tap off the 0.4 to 1.3 V grid prints no accepted-window figure, so both rows fail rather than extrapolate.
