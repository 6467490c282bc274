# Behavioural loop

benches/bloop.sp closes the loop around the behavioural parts. A 97.5 MHz reference (0 to vdd, 200 ps edges, 50 Ohm) drives pfd_beh, whose up and dn outputs drive cp_beh into the filter, and the filter sets vctrl of the qvco model, whose div output returns as fb. The PFD inputs are refp and fbp. The deck writes bloop.raw (time, refp, fbp, vctrl) for benches/lock_post.py.

## Behavioural PFD and pump

The two subcircuits carry the port lists of the transistor pfd and cp, so either can be swapped for its transistor block.

| Part | Ports | Behaviour |
|---|---|---|
| pfd_beh | ref fb up upb dn dnb vdd vss | tristate, set on rising edges at vdd/2, reset 0.69·RC = 100 ps after both states are high |
| cp_beh | up upb dn dnb out ibias en cpsel0 cpsel1 vdd vss | code current i0 to i3 (150, 200, 250 and 300 uA unless set) into out while up, out of it while dn, none while en is low; each pulse starts at (1 + boost) times it and falls back with tau (boost 0 unless set) |

Both are B-sources with small RC delays, and no XSPICE part is used, so there is no bridge delay or bridge jitter to set. The pump leaves ibias on a 24 kOhm resistor to vss, about 0.6 V at 25 uA, like the mirror diode it replaces. Each pump side fades out within about 0.15 V of its rail.

Measured with ideal inputs at 6 ps steps, the up and dn pulses are 92 ps wide at equal edges, the net charge tracks the edge offset with a gain of 1.01 to 1.04 over ±20 ps, and the static offset is 0.14 ps with div's own 90 ps edge. The smooth edges that make this true are described in model-pump-charge-steps.md.

## Start

The deck starts in band 7, the band whose table puts 3.12 GHz (32 × 97.5 MHz) nearest 0.85 V. vctrl and the C1 node start at 0.7845 V through `.ic v(vctrl)`, which also holds the C1 node because no DC current flows in R. The oscillator phase0 places the first divided rising edge 0.3 ns after the first reference edge.

## Loop equations

donq/loop.py holds the open-loop gain G = (Icp/2π)·Z(s)·(2π·Kvco/s)/N, the closed-loop transfer N·G/(1 + G), its -3 dB bandwidth and peaking, the crossover and phase margin, and the phase error left after a reference phase step. tests/test_loop.py checks them against a second-order loop worked by hand (ωn = 1 Mrad/s, ζ = 0.5) and against the planned loop. For Icp 250 uA, R 20 kOhm, C1 40 pF, C2 0.9 pF and N = 32:

| Kvco (MHz/V) | -3 dB bandwidth (MHz) | Peaking (dB) | Phase margin (°) |
|---|---|---|---|
| 55 | 1.777 | 0.91 | 73.1 |
| 84 | 2.790 | 0.66 | 71.8 |
| 120 | 4.145 | 0.50 | 68.7 |

These agree with the plan's 1.8 to 4.2 MHz, 1.4 dB or less and 65° or more. The bandwidths come out 1.3 % under the plan's rounded figures.

## Result

The run is recorded in runs/bloop.tt.md. From a 299 ps initial error the loop met the lock criterion at reference cycle 19 (195 ns) and held it for the remaining 91 cycles. The phase error follows the linear step response of the loop at the local Kvco of band 7 (84 MHz/V):

| Time after first edge (ns) | Simulated error (ps) | Linear model (ps) |
|---|---|---|
| 51 | 163.8 | 179.6 |
| 103 | 55.7 | 66.5 |
| 205 | -14.5 | -11.6 |
| 308 | -22.6 | -22.9 |
| 513 | -18.5 | -19.6 |
| 1118 | -8.0 | -8.4 |

The simulated loop runs slightly ahead at first, because the PFD samples once per cycle.

## Slow tail

The loop zero at 1/(R·C1) = 1.25 Mrad/s leaves a closed-loop pole near it (1.40 Mrad/s at 84 MHz/V). Its term in the step response has a time constant of about 0.7 µs and starts at -13 % of the step at 84 MHz/V and -27 % at 55 MHz/V. From a 0.3 ns start the tail peaks at -23 ps at 84 MHz/V, inside the 25 ps window. From the step response in donq/loop.py, it peaks at -31 ps at 55 MHz/V and -26 ps at 70 MHz/V, and the error then stays outside 25 ps until about reference cycle 73 and 48. Runs at the low end of the Kvco range therefore need their full length to hold 30 cycles. The tloop and settling runs, which start from the same 0.3 ns error, are affected in the same way.

## Open items

- The recorded run used ideal R, C1 and C2 of the same values, because netlists/lpf.spice did not exist yet. The deck now includes the kit block.
- bloop and the swaps use the planned table of qvco.va, not a fitted one. The fitted loop is the model and loop benches of benches/model.py (model-fit.md, loopbench-design.md). bloop and the swaps run from tools/swaps.toml by `make swaps`, outside CI.
