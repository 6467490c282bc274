# Loop bench

The loop bench is the second use of benches/model.py. It stands in for an all-transistor settling run at every corner with two kinds of run: a settling run with the fitted oscillator and dividers around the transistor detector, pump and filter, and ten reference cycles of the whole IP on transistors started in lock. It then holds the fitted model against the transistors on a 100 ps reference phase step. Every run is measured at the bench's own corner and nothing is taken from another bench.

## Lock point

The reference is 97.5 MHz, as in tloop. Bands are probed at 0.85 V until the two around 3.12 GHz are found, and the one nearer takes the full staircase of the model bench. Its pump code comes from PUMP_DEFAULT in rtl/regs.sv.

| Preset | Taken from | Used by |
|---|---|---|
| Model vctrl | the fitted table, true frequencies | the settling run |
| Transistor vctrl | the staircase as simulated at 6 ps | the whole-IP runs, which take the same 6 ps steps, and the model's step runs |

The two differ by 36 to 57 mV over the three corners, which is the trapezoidal slowdown at 6 ps steps (about 0.13 %, or 4 MHz) over the band's local Kvco.

## Whole IP on transistors

The deck is netlists/donq.spice with three sky130_fd_sc_hd__clkinv_2 and 40 fF on each phase, as in benches/tloop.sp. vctrl and the filter's zero node start at the preset, the detector idle, and the divider is released at 2 ns. The oscillator starts from a 2.5 fC kick into the I tank rather than tloop's forced imbalance (loopbench-fast-op.md).

1. A first pass with the pump disabled and no reference stops once fb_clk has risen (about 7 ns at tt). It gives the first fb_clk edge, and the divider delay from the I tank through the buffer, converter, div4_tspc and div8_static.
2. The locked run places every reference edge on that edge plus whole periods at the detector, using the reference path delay from the charge deck. It runs to just past the eleventh reference edge.
3. The stepped run is the same with every reference edge 100 ps later, from the first on.

| Figure | From | Row |
|---|---|---|
| tr_count_err | rising edges of the divider's converter output in each of the ten divided cycles of the locked run, worst distance from 32 | lock_tr_count, at most 0 |
| tr_phase_shrink_pct | stepped less locked phase error at the eleventh edge, against the first | lock_tr_sign, at least 5 % |
| step_agree_err_pct | the same difference from two model runs, worst distance from the transistors' over the eleven edges, as a share of 100 ps | model_agree, at most 20 % |
| power_mw | mean supply current times vdd over the last five reference periods of the locked run | power, at most 50 mW at tt |

Taking both step figures from the difference of two runs from the same state cancels the static offset and any frequency left between the preset and the transistor lock point.

## Model runs

The model's step runs hold qvco.va with the lock band as simulated at 6 ps (phases off, div_delay), pfd_beh, cp_beh with the fitted current and boost for the band's code, and R, C1 and C2 as measured. The reference edges reach the detector at the same times as in the transistor runs, and the oscillator's first divided edge is placed on the first.

The step runs take the band as simulated, not the true table, so that the model locks at the transistors' vctrl. At fast the two lock points of band 9 lay 77 mV apart, on segments of 31 and 63 MHz/V, and with the true table the model disagreed by 25 % of the step. With the band as simulated it agrees within 3.2 %.

The settling run holds the fitted oscillator with c_vctrl set to the varactors' load at the lock point, and transistor refbuf, pfd, cp with its bias, and lpf. A capacitor adds the hold switch, monitor inputs and wire, measured by AC less the pump's own output. It starts as tloop does, at the model's preset with the first reference edge 0.3 ns ahead of the first divided edge at the detector, and runs 130 reference cycles. With the 150 uA pump of code 0 the tail of the loop zero keeps the error outside 25 ps for up to 76 cycles, so a shorter run can't show 30 held cycles (loopbench-settle-tail.md). settle_hold_cycles counts the cycles held at the end by the criterion of benches/lock_post.py (error within 25 ps, vctrl moving 2 mV or less a cycle). Row lock_settle asks 30.

## Results

From runs/loop.{tt,slow,fast}.txt, on the final netlists with the lock band's pump at code 0:

| Corner | Lock band | Transistor preset (V) | settle_hold_cycles | tr_count_err | tr_phase_shrink_pct | step_agree_err_pct | power_mw | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| tt | 8 | 1.039 | 104 | 0 | 53.36 | 2.57 | 25.822 | 459.3 |
| slow | 4 | 0.877 | 134 | 0 | 66.57 | 3.33 | 20.625 | 435.3 |
| fast | 12 | 0.744 | 70 | 0 | 47.69 | 0.39 | 32.456 | 473.9 |

settle_hold_cycles is model and schematic, step_agree_err_pct model against schematic, and the rest schematic. power_mw is judged at tt only.

## Time

The two whole-IP runs cost 1.2 to 1.4 s of CPU a simulated ns and take about 60 % of the bench, and the settling run 101 to 110 s. The bench comes to 7.3 to 7.9 CPU-minutes a corner. The CPU time of each simulation is printed on the bench's last comment line.
