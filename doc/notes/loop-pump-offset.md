# Loop locks 36 ps off with the transistor detector and pump

In the swap runs the behavioural loop held lock with the transistor pfd alone (held error -18 ps, runs/swap_pfd.tt.txt), but with the transistor cp as well the held error drifted toward +24 ps and kept moving (runs/swap_cp.tt.txt). A scratch deck of refbuf, pfd and cp at code 2 with vctrl held at 0.785 V gave -14.5 fC of net charge a reference cycle at zero input offset, crossing zero near +36 ps. That is above the 25 ps lock window and three times the 12 ps offset budget.

The charge came during the reset pulse. The up current turned on late against the down current, because upb and dnb recovered slowly into the 16 um pump switch gates and the two sides switched different device types.

The fix is in the detector's output drivers (doc/notes/pfd-*.md and runs/pfd.tt.md), which now align the pump's switching edges of the two sides; the pfd bench prints static_offset at three held voltages.
